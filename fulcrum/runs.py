# ============================================================================
# runs.py    bench transients side by side on loaded circuits
# ============================================================================

import atexit
import collections
import itertools
import os
import re
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from fulcrum import spice
from fulcrum.characterise import Session

WORKERS = 2                     # ngspice runs of one bench at a time, one thread each

_state = {"limit": WORKERS, "slots": None}
_lock  = threading.Lock()
_idle  = collections.defaultdict(list)      # (process, key) -> sessions not in use
_open  = []                                 # (process, session)
_count = itertools.count()
_print = threading.Lock()


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

@dataclass(frozen=True)
class Deck:
    """One transient of a bench circuit: circuit, parameters, start and analysis."""

    title:   str
    include: tuple              # files, in order
    params:  tuple              # (name, value)
    body:    tuple              # circuit lines of the template
    initial: tuple              # (node, volts)
    stop:    float
    step:    float
    vectors: tuple

    def text(self):
        """The deck as one ngspice batch run, which writes wave.txt."""
        lines = [self.title, *(f".include {path}" for path in self.include)]
        lines += [f".param {name}={value:.9g}" for name, value in self.params]
        lines += self.body
        if self.initial:
            lines.append(".ic " + " ".join(f"v({node})={value:.4g}" for node, value in self.initial))
        lines += [f".tran 1p {self.stop:.9g} 0 {self.step:.4g}",
                  ".control",
                  "set wr_singlescale",
                  "set wr_vecnames",
                  "run",
                  f"wrdata wave.txt {' '.join(self.vectors)}",
                  ".endc",
                  ".end"]
        return "\n".join(lines) + "\n"

    def structure(self):
        """Parameters that .if lines read: a change of one makes another circuit."""
        tests = " ".join(line for line in self.body if re.match(r"\s*\.(else)?if\b", line, re.I))
        words = {word.lower() for word in re.findall(r"[A-Za-z_]\w*", tests)}
        return tuple((name, value) for name, value in self.params if name.lower() in words)

    def key(self):
        """What one loaded circuit serves: all but the parameter values and the analysis."""
        return (self.title, self.include, tuple(name for name, _ in self.params), self.body,
                tuple(node for node, _ in self.initial), self.structure())

    def settings(self):
        """Parameter values of this run, starting voltages included, as the batch deck gives them."""
        values = [(name, f"{value:.9g}") for name, value in self.params]
        values += [(f"ic_{k}", f"{volts:.4g}") for k, (_, volts) in enumerate(self.initial)]
        return values

    def circuit(self):
        """The circuit alone, for a session: starting voltages from parameters, no analysis."""
        lines = [self.title, *(f".include {path}" for path in self.include)]
        lines += [f".param {name}={value}" for name, value in self.settings()]
        lines += self.body
        if self.initial:
            lines.append(".ic " + " ".join(f"v({node})={{ic_{k}}}"
                                           for k, (node, _) in enumerate(self.initial)))
        return "\n".join([*lines, ".end"]) + "\n"

    def run(self, folder):
        """Run the deck in folder on a loaded copy of its circuit, as spice.run
        does for a deck of text; return what ngspice printed for it.

        The folder keeps the run's batch deck (run.sp), which gives the same
        waveforms, and what ngspice printed (run.log).
        """
        folder = Path(folder).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "run.sp").write_text(self.text())
        key = (os.getpid(), self.key())
        commands = [f"alterparam {name}={value}" for name, value in self.settings()]
        commands += ["reset",
                     f"tran 1p {self.stop:.9g} 0 {self.step:.4g}",
                     f"wrdata {folder / 'wave.txt'} {' '.join(self.vectors)}",
                     "destroy all"]
        with _slots():
            session = _take(key, folder.parent, self)
            try:
                printed = session.command(*commands)
            except spice.SpiceError:
                _drop(session)
                raise
            with _lock:
                _idle[key].append(session)
        (folder / "run.log").write_text("\n".join(commands) + "\n" + printed)
        return printed


def deck_of(template, includes, params, initial, stop, vectors, step):
    """Deck of the circuit in template, which starts with its title and ends with .end."""
    lines = Path(template).read_text().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise spice.SpiceError(f"{template} must end with .end")
    return Deck(title=lines[0], include=tuple(str(Path(path).resolve()) for path in includes),
                params=tuple(params.items()), body=tuple(lines[1:-1]),
                initial=tuple(initial.items()), stop=stop, step=step, vectors=tuple(vectors))


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

def workers():
    """Runs side by side: the cores this process may use, at most WORKERS."""
    return max(1, min(_state["limit"], len(os.sched_getaffinity(0))))


def set_workers(count):
    """At most count runs side by side from here on (1 in a study's worker processes)."""
    with _lock:
        _state["limit"] = max(1, int(count))
        _state["slots"] = None


def _slots():
    with _lock:
        if _state["slots"] is None:
            _state["slots"] = threading.BoundedSemaphore(workers())
        return _state["slots"]


def _take(key, parent, deck):
    with _lock:
        if _idle[key]:
            return _idle[key].pop()
        number = next(_count)
    session = Session(parent / f"session{number}_{os.getpid()}", {"circuit": deck.circuit()},
                      wait=spice.TIMEOUT)
    with _lock:
        _open.append((os.getpid(), session))
    return session


def _drop(session):
    with _lock:
        _open[:] = [(owner, kept) for owner, kept in _open if kept is not session]
    session.close()


@atexit.register
def close_all():
    """End the sessions that this process started; a forked worker leaves its parent's alone."""
    with _lock:
        mine = [session for owner, session in _open if owner == os.getpid()]
        _open[:] = [(owner, session) for owner, session in _open if owner != os.getpid()]
        for key in [key for key in _idle if key[0] == os.getpid()]:
            del _idle[key]
    for session in mine:
        session.close()


# ----------------------------------------------------------------------------
# Side by side
# ----------------------------------------------------------------------------

def side_by_side(*calls):
    """Results of calls (functions of no argument) made side by side, in order.
    Runs inside them take their turns at the workers.  The first error, in the
    order of calls, is raised once every call has ended."""
    if len(calls) < 2:
        return [call() for call in calls]
    with ThreadPoolExecutor(len(calls)) as pool:
        futures = [pool.submit(call) for call in calls]
    return [future.result() for future in futures]


def in_order(check, points, decided):
    """check(point) for points in order, up to the first result that decided
    holds for, with up to workers() of them made side by side.

    Returns the results in the order of points, the deciding one last.
    A check after the deciding one may already be under way: it runs to its
    end, and its result and any error it raises are left out, because the
    search would never have asked for it.
    """
    results = []
    points = iter(points)
    width = workers()
    with ThreadPoolExecutor(width) as pool:
        pending = collections.deque(pool.submit(check, point)
                                    for point in itertools.islice(points, width))
        while pending:
            result = pending.popleft().result()
            results.append(result)
            if decided(result):
                for future in pending:
                    future.cancel()
                break
            pending.extend(pool.submit(check, point) for point in itertools.islice(points, 1))
    return results


def say(text):
    """Print a line whole, though other threads print too."""
    with _print:
        sys.stdout.write(text + "\n")
        sys.stdout.flush()
