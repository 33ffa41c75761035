# ============================================================================
# layout    klayout.db primitives on the fulcrum_rh row
# ============================================================================

import os

import klayout.db as db

from fulcrum import template as tp
from fulcrum.layout.layers import LAYERS, PIN_TEXT

# ----------------------------------------------------------------------------
# Kit rules the primitives draw to
# ----------------------------------------------------------------------------

CONT       = 0.16              # Cnt.a
CONT_SPACE = 0.18              # Cnt.b
CONT_ACT   = 0.07              # Cnt.c
CONT_POLY  = 0.07              # Cnt.d
CONT_GATE  = 0.11              # Cnt.f
POLY_END   = 0.18              # Gat.c
M1_END     = 0.05              # M1.c1
VIA1       = 0.19              # V1.a
VIA1_M1    = 0.05              # V1.c1, endcaps to the sides
VIA1_M1_Y  = 0.01              # V1.c above and below
VIA1_M2    = 0.05              # M2.c1, used on every side
PSD_GATE   = 0.30              # pSD.i
PSD_PACT   = 0.18              # pSD.c
PSD_NACT   = 0.03              # pSD.d1
ACT_STEP   = 0.08              # Activ step clear of the narrower gate (Gat.d)


def um(value):
    """Micrometres to database units, snapped to the kit's grid."""
    return int(round(round(value / tp.GRID) * tp.GRID * 1000))


class Centres(list):
    """Part centres of a finger stack, with the pad x of each padded gate
    and the x of the stack's right end."""

    def __init__(self):
        super().__init__()
        self.pads = {}
        self.end = None


# ----------------------------------------------------------------------------
# Cell canvas
# ----------------------------------------------------------------------------

class CellLayout:
    """One row cell drawn on klayout.db in the library's template."""

    def __init__(self, name, sites, hardened=False):
        self.name = name
        self.sites = sites
        self.width = round(sites * tp.SITE_WIDTH, 6)
        self.hardened = hardened
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.pins = []

    # drawing
    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((x1, x2))
        bottom, top = sorted((y1, y2))
        self.top.shapes(self.index[layer]).insert(
            db.Box(um(left), um(bottom), um(right), um(top)))

    def wire(self, layer, points, width):
        """Manhattan wire through points, square ends half a width past each end."""
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            if x1 != x2 and y1 != y2:
                raise ValueError(f"{self.name}: {layer} wire segment is not Manhattan")
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half,
                     max(x1, x2) + half, max(y1, y2) + half)

    def text(self, layer, string, x, y):
        self.top.shapes(self.index[layer]).insert(db.Text(string, db.Trans(um(x), um(y))))

    def label(self, net, x, y):
        """State-node or net label on Metal1 text, read by the QA deck."""
        self.text("Metal1.text", net, x, y)

    def pin(self, net, x1, y1, x2, y2, layer="Metal1"):
        """Pin shape with its metal and a label at its centre."""
        self.box(layer, x1, y1, x2, y2)
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.text(PIN_TEXT[layer], net, (x1 + x2) / 2, (y1 + y2) / 2)
        self.pins.append((net, layer, (x1, y1, x2, y2)))

    # cuts
    def contact(self, x, y):
        half = CONT / 2
        self.box("Cont", x - half, y - half, x + half, y + half)

    def via1(self, x, y, m1=True, m2=True):
        half = VIA1 / 2
        self.box("Via1", x - half, y - half, x + half, y + half)
        if m1:
            self.box("Metal1", x - half - VIA1_M1, y - half - VIA1_M1_Y,
                     x + half + VIA1_M1, y + half + VIA1_M1_Y)
        if m2:
            self.box("Metal2", x - half - VIA1_M2, y - half - VIA1_M2,
                     x + half + VIA1_M2, y + half + VIA1_M2)

    def gate_contact(self, x, y):
        """Poly landing pad with one contact and its Metal1, centred at (x, y)."""
        half = CONT / 2 + CONT_POLY
        self.box("GatPoly", x - half, y - half, x + half, y + half)
        self.contact(x, y)
        self.box("Metal1", x - CONT / 2 - M1_END, y - CONT / 2,
                 x + CONT / 2 + M1_END, y + CONT / 2)

    # frame
    def frame(self):
        """Boundary, rails with their tap strips, NWell and the tap implant."""
        width = self.width
        self.box("prBoundary", 0, 0, width, tp.ROW_HEIGHT)

        for y, net in ((tp.VSS_Y, "VSS"), (tp.VDD_Y, "VDD")):
            half = tp.RAIL_WIDTH / 2
            self.pin(net, 0, y - half, width, y + half)
            strip = tp.TAP_STRIP / 2
            self.box("Activ", 0, y - strip, width, y + strip)
            for k in range(self.sites):
                self.contact((k + 0.5) * tp.TAP_CONT_PITCH, y)

        strip = tp.TAP_STRIP / 2
        self.box("pSD", -tp.PSD_TAP_SIDE, -strip - tp.PSD_TAP_SIDE,
                 width + tp.PSD_TAP_SIDE, strip + tp.PSD_TAP_SIDE)
        self.box("NWell", -tp.NWELL_SIDE, tp.NWELL_Y, width + tp.NWELL_SIDE, tp.NWELL_TOP)

    def rings(self):
        """Guard rings: p+ strip and side bars around the NMOS, n+ around the PMOS."""
        width = self.width
        inset, bar = tp.BAR_INSET, tp.RING_WIDTH
        strip = tp.TAP_STRIP / 2
        p_low, p_high = tp.PRING_Y
        n_low, n_high = tp.NRING_Y

        # p+ ring
        self.box("Activ", inset, p_low, width - inset, p_high)
        for x in (inset, width - inset - bar):
            self.box("Activ", x, 0, x + bar, p_low)
        self.box("pSD", 0, p_low - PSD_NACT, width, p_high + PSD_NACT)
        self.box("pSD", 0, 0, inset + bar + PSD_NACT, p_low)
        self.box("pSD", width - inset - bar - PSD_NACT, 0, width, p_low)

        # n+ ring
        self.box("Activ", inset, n_low, width - inset, n_high)
        for x in (inset, width - inset - bar):
            self.box("Activ", x, n_high, x + bar, tp.VDD_Y)

        # PMOS implant, clear of the n+ ring and the VDD strip by pSD.d1
        self.box("pSD", inset + bar + PSD_NACT, n_high + PSD_NACT,
                 width - inset - bar - PSD_NACT, tp.VDD_Y - strip - PSD_NACT)

        # bar contacts tie each ring at the sides (LU.d, LU.d1)
        for x in (inset + bar / 2, width - inset - bar / 2):
            low, high = self.contact_column(x, strip + CONT_ACT, p_high - CONT_ACT, "VSS")
            self.box("Metal1", x - CONT / 2, 0, x + CONT / 2, low)
            low, high = self.contact_column(x, n_low + CONT_ACT, tp.VDD_Y - strip - CONT_ACT, "VDD")
            self.box("Metal1", x - CONT / 2, high, x + CONT / 2, tp.VDD_Y)

    # devices
    def stack(self, kind, x, y, w, parts, window=None, pad_rows=None):
        """Finger stack of one device type.

        parts alternates diffusions and gates, starting and ending with a
        diffusion.  A diffusion is (net, width, contacted); a gate is
        (net, length, side, shift) with side "top", "bottom" or None (poly
        only) and shift the pad's offset from the gate centre.  w is one width
        for the whole stack, or a list with one width for each gate, in which
        case a diffusion between two gates of different widths steps ACT_STEP
        clear of the narrower gate.  window bounds the contacts of non-rail
        diffusions; pad_rows gives the pad centre for each side.  Returns the
        x centre of each part (contact column for a diffusion, gate centre for
        a gate), with the x of each gate's pad in its pads dictionary, keyed
        by part index.
        """
        if len(parts) % 2 == 0:
            raise ValueError(f"{self.name}: a stack must end with a diffusion")
        centres = Centres()
        cursor = x
        for part in parts:
            centres.append(cursor + part[1] / 2)
            cursor += part[1]
        centres.end = cursor
        if isinstance(w, (list, tuple)):
            widths = self.stepped_activ(kind, x, y, w, parts)
        else:
            widths = [w] * len(parts)
            self.box("Activ", x, y, cursor, y + w)
            if kind == "p":
                self.box("pSD", x - PSD_PACT, y - PSD_GATE, cursor + PSD_PACT, y + w + PSD_GATE)

        rail_net = {"n": "VSS", "p": "VDD"}[kind]
        for index, part in enumerate(parts):
            centre = centres[index]
            if index % 2 == 0:
                net, size, contacted = part[:3]
                if not contacted:
                    continue
                if len(part) > 3:
                    centre += part[3]
                # an end diffusion keeps its contact Cnt.f from the gate
                if index == 0 and len(parts) > 1:
                    centre += size / 2 - CONT_GATE - CONT / 2
                elif index == len(parts) - 1 and len(parts) > 1:
                    centre -= size / 2 - CONT_GATE - CONT / 2
                centres[index] = centre
                low, high = y + CONT_ACT, y + widths[index] - CONT_ACT
                if window is not None:
                    # window bounds the Metal1 strip, endcaps included; a
                    # rail net is bounded on the side away from its rail only
                    if net != rail_net or kind == "p":
                        low = max(low, window[0] + M1_END)
                    if net != rail_net or kind == "n":
                        high = min(high, window[1] - M1_END)
                self.contact_column(centre, low, high, net)
                continue

            net, length, side, shift = part
            low, high = y - POLY_END, y + widths[index] + POLY_END
            if side is not None:
                row = pad_rows[side]
                self.gate_contact(centre + shift, row)
                centres.pads[index] = centre + shift
                half = CONT / 2 + CONT_POLY
                if side == "top":
                    high = row + half
                else:
                    low = row - half
            self.box("GatPoly", centre - length / 2, low, centre + length / 2, high)
        return centres

    def stepped_activ(self, kind, x, y, gate_widths, parts):
        """Activ of a stack whose gates differ in width; returns the width
        of each part, a diffusion taking the narrower of its gates'."""
        gates = len(parts) // 2
        if len(gate_widths) != gates:
            raise ValueError(f"{self.name}: {len(gate_widths)} widths for {gates} gates")
        widths, cursor = [], x
        for index, part in enumerate(parts):
            left, right = cursor, cursor + part[1]
            cursor = right
            if index % 2:
                width = gate_widths[index // 2]
                self.box("Activ", left, y, right, y + width)
                widths.append(width)
                continue
            before = gate_widths[index // 2 - 1] if index else None
            after = gate_widths[index // 2] if index < len(parts) - 1 else None
            sides = [value for value in (before, after) if value is not None]
            width = min(sides)
            self.box("Activ", left, y, right, y + width)
            if before is not None and after is not None and before != after:
                if before > after:
                    self.box("Activ", left, y, right - ACT_STEP, y + before)
                else:
                    self.box("Activ", left + ACT_STEP, y, right, y + after)
            widths.append(width)
        if kind == "p":
            self.box("pSD", x - PSD_PACT, y - PSD_GATE, cursor + PSD_PACT,
                     y + max(gate_widths) + PSD_GATE)
        return widths

    def contact_column(self, x, low, high, net):
        """As many contacts as fit in Activ from low to high, with a Metal1
        strip that ends an endcap past the outer contacts."""
        pitch = CONT + CONT_SPACE
        count = int((high - low + CONT_SPACE) / pitch + 1e-9)
        if count < 1:
            raise ValueError(f"{self.name}: no room for a contact on {net} at x = {x:.3f}")
        span = count * CONT + (count - 1) * CONT_SPACE
        first = low + (high - low - span) / 2
        first = round(first / tp.GRID) * tp.GRID
        for k in range(count):
            self.contact(x, first + CONT / 2 + k * pitch)
        self.box("Metal1", x - CONT / 2, first - M1_END, x + CONT / 2, first + span + M1_END)
        return first - M1_END, first + span + M1_END

    # output
    def check_pins(self):
        """Every signal pin offers one Via1 landing centred on a pin track,
        over a Metal2 track."""
        nets = {net for net, _, _ in self.pins if net not in ("VDD", "VSS")}
        for net in sorted(nets):
            if not any(self._access(box) for name, layer, box in self.pins
                       if name == net and layer == "Metal1"):
                raise ValueError(f"{self.name}: pin {net} has no access bar centred on a "
                                 f"Metal1 pin track over a Metal2 track")

    def _access(self, box):
        x1, y1, x2, y2 = box
        if y2 - y1 < VIA1 + 2 * VIA1_M1_Y - 1e-9:
            return False
        try:
            tp.check_pin("access", (y1 + y2) / 2)
        except ValueError:
            return False
        half = VIA1 / 2 + VIA1_M1
        for k in range(self.sites):
            x = tp.M2_OFFSET + k * tp.M2_PITCH
            if x1 - 1e-9 <= x - half and x + half <= x2 + 1e-9:
                return True
        return False

    def write(self, path):
        tp.check_width(self.width)
        self.check_pins()
        os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
        options = db.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(path, options)
