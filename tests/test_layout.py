# Layout generator tests

from pathlib import Path

import pya
import pytest

from pewit import evaluate
from pewit.layout import devices

CASES = Path(__file__).parent / "cases"


def test_refused_sizing_exits_one_with_its_reason(tmp_path):
    print("drawing a sizing with five units per quad device, one past the quad block's range")
    output = tmp_path / "mixer.gds"
    done = evaluate.generate(CASES / "layout_quad_five_units.toml", output)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "layout: the quad block is drawn for 1 to 4 units per quad device" in done.stderr
    assert not output.exists()


def two_devices(overlap):
    """A 40 x 20 um top cell holding two 10 x 10 um device boxes that overlap by overlap um along x."""
    layout = pya.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("mixer")
    device = layout.create_cell("device")
    device.shapes(layout.layer(1, 0)).insert(pya.DBox(0, 0, 10, 10))
    for x in (0.0, 10.0 - overlap):
        top.insert(pya.DCellInstArray(device.cell_index(), pya.DTrans(pya.DVector(x, 0))))
    top.shapes(layout.layer(8, 0)).insert(pya.DBox(0, 0, 40, 20))
    return layout, top


@pytest.mark.parametrize("overlap, expected", [(0.0, 200.0), (5.0, 150.0), (10.0, 100.0)])
def test_cover_counts_an_overlap_once(overlap, expected):
    print(f"two 10 x 10 um devices overlapping by {overlap} um, by hand {expected} um2")
    _, top = two_devices(overlap)
    found = devices.cover(top)
    print(f"cover {found:.3f} um2, utilisation {100 * found / 800:.2f}% of the 40 x 20 um cell")
    assert found == pytest.approx(expected, abs=1e-6)


def test_cover_of_a_cell_without_devices_fails():
    print("a cell with shapes but no device instance")
    layout = pya.Layout()
    top = layout.create_cell("mixer")
    top.shapes(layout.layer(8, 0)).insert(pya.DBox(0, 0, 40, 20))
    with pytest.raises(ValueError, match="holds no device"):
        devices.cover(top)
