# ============================================================================
# test_template.py    row template and pin access rules
# ============================================================================

import pytest

from fulcrum import template as tp
from fulcrum.layout import CellLayout


# ----------------------------------------------------------------------------
# Site grid
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("width", [0.48, 1.44, 10.56])
def test_width_on_grid(width):
    assert tp.check_width(width) == round(width / 0.48)


@pytest.mark.parametrize("width", [1.00, 0.485, 0.0, -0.48])
def test_width_off_grid_fails(width):
    with pytest.raises(ValueError, match="multiple"):
        tp.check_width(width)


# ----------------------------------------------------------------------------
# Pin tracks
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("y, track", [(0.84, 2), (2.52, 6), (4.20, 10)])
def test_pin_on_track(y, track):
    assert tp.check_pin("A", y) == track


@pytest.mark.parametrize("y", [2.50, 2.525, 0.42, 4.62, 0.0])
def test_pin_off_track_fails(y):
    with pytest.raises(ValueError, match="off the Metal1 pin tracks"):
        tp.check_pin("A", y)


def test_rails_and_tracks_agree():
    # tracks 1 and 11 lie under the rails, so no pin may use them
    rail_edge = tp.RAIL_WIDTH / 2
    assert tp.track_y(1) - 0.08 < rail_edge + 0.22
    assert tp.track_y(2) - 0.08 >= rail_edge + 0.22


# ----------------------------------------------------------------------------
# Pin access in a drawn cell
# ----------------------------------------------------------------------------

def drawn(y_low, y_high, x_low=0.095, x_high=0.70):
    cell = CellLayout("PINTEST", sites=3)
    cell.frame()
    cell.pin("A", x_low, y_low, x_high, y_high)
    return cell


def test_pin_with_access_passes(tmp_path):
    drawn(2.39, 2.65).write(str(tmp_path / "ok.gds"))
    assert (tmp_path / "ok.gds").exists()


def test_pin_off_track_fails_at_write(tmp_path):
    with pytest.raises(ValueError, match="pin A has no access bar"):
        drawn(2.37, 2.63).write(str(tmp_path / "off.gds"))


def test_pin_missing_metal2_track_fails(tmp_path):
    # centred on track 6 but 0.005 um short of the landing over x = 0.24
    with pytest.raises(ValueError, match="pin A has no access bar"):
        drawn(2.39, 2.65, x_low=0.10, x_high=0.70).write(str(tmp_path / "short.gds"))


def test_width_off_grid_fails_at_write(tmp_path):
    cell = drawn(2.39, 2.65)
    cell.width = 1.00
    with pytest.raises(ValueError, match="multiple"):
        cell.write(str(tmp_path / "wide.gds"))
