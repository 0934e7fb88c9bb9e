# Guard-ring check tests

from dataclasses import dataclass, field

import klayout.db as db
import pytest

from pewit.layout import guard_ring, rules

NSD = (7, 0)

# Ring centre line, width and contact pitch in um
RING = (0.0, 0.0, 30.0, 20.0)
WIDTH = 0.5
PITCH = 0.5
CONTACT = 0.16
PSD_MARGIN = 0.1


@dataclass
class Drawing:
    """A small core: device cells inside a ptap ring, with each way of getting the ring wrong as an option."""

    devices: list = field(default_factory=lambda: [(8.0, 8.0), (18.0, 8.0)])
    gaps: tuple = ()
    implant: tuple = rules.PSD
    metal: tuple = rules.METAL1
    bare_side: str = ""
    nwell: bool = False
    label: str = "gnd"
    label_at: tuple = (15.0, 0.0)
    rings: tuple = (RING,)


def ring_region(box, grow, dbu):
    left, bottom, right, top = box
    half = WIDTH / 2 + grow
    outer = db.DBox(left - half, bottom - half, right + half, top + half)
    inner = db.DBox(left + half, bottom + half, right - half, top - half)
    return db.Region(outer.to_itype(dbu)) - db.Region(inner.to_itype(dbu))


def contacts(box):
    """Contact centres along the four sides of a ring, keyed by side."""
    left, bottom, right, top = box
    count_x = int((right - left) // PITCH) + 1
    count_y = int((top - bottom - 2 * PITCH) // PITCH) + 1
    return {
        "bottom": [(left + index * PITCH, bottom) for index in range(count_x)],
        "top": [(left + index * PITCH, top) for index in range(count_x)],
        "left": [(left, bottom + PITCH + index * PITCH) for index in range(count_y)],
        "right": [(right, bottom + PITCH + index * PITCH) for index in range(count_y)],
    }


def draw(path, drawing=None):
    """Write the drawing as a GDS and return its path."""
    drawing = drawing or Drawing()
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    if drawing.devices:
        device = layout.create_cell("device")
        device.shapes(layout.layer(*rules.ACTIV)).insert(db.DBox(-1.0, -1.0, 1.0, 1.0))
        device.shapes(layout.layer(*rules.METAL1)).insert(db.DBox(-0.5, -0.5, 0.5, 0.5))
    for x, y in drawing.devices:
        top.insert(db.DCellInstArray(device.cell_index(), db.DTrans(db.DVector(x, y))))

    # Draw each ring on its layers, then cut the gaps
    for box in drawing.rings:
        for pair, grow in ((rules.ACTIV, 0.0), (drawing.implant, PSD_MARGIN), (drawing.metal, 0.0)):
            region = ring_region(box, grow, layout.dbu)
            for gap_layer, width in drawing.gaps:
                if gap_layer == pair:
                    middle = (box[0] + box[2]) / 2
                    region -= db.Region(db.DBox(middle - width / 2, box[1] - 5, middle + width / 2, box[1] + 5).to_itype(layout.dbu))
            top.shapes(layout.layer(*pair)).insert(region)
        for side, points in contacts(box).items():
            if side == drawing.bare_side:
                continue
            for x, y in points:
                half = CONTACT / 2
                top.shapes(layout.layer(*rules.CONT)).insert(db.DBox(x - half, y - half, x + half, y + half))

    if drawing.nwell:
        top.shapes(layout.layer(*rules.NWELL)).insert(db.DBox(-2.0, -2.0, 32.0, 22.0))
    if drawing.label:
        x, y = drawing.label_at
        top.shapes(layout.layer(*guard_ring.METAL1_TEXT)).insert(db.DText(drawing.label, x, y))
    layout.write(str(path))
    return path


def judge(tmp_path, drawing=None):
    finding = guard_ring.check(draw(tmp_path / "core.gds", drawing))
    for line in finding.lines:
        print(f"  {line}")
    return finding


# Closed ring

def test_closed_ring_passes_with_the_hand_counts(tmp_path):
    finding = judge(tmp_path)
    assert finding.passed, finding.faults

    # Compare the printed box and contact counts with the drawing's own arithmetic
    counts = {side: len(points) for side, points in contacts(RING).items()}
    assert counts == {"bottom": 61, "top": 61, "left": 39, "right": 39}
    assert "Activ: closed around all 2 devices, outer box 30.50 x 20.50 um" in finding.lines
    assert "Cont: 200 contacts join the rings, 61 bottom, 61 top, 39 left, 39 right" in finding.lines
    assert "label: gnd on the Metal1 ring at (15.00, 0.00)" in finding.lines


def test_main_prints_pass_and_exits_zero(tmp_path, capsys):
    path = draw(tmp_path / "core.gds")
    assert guard_ring.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "ring-check: PASS"


def test_outer_ring_found_around_a_smaller_one(tmp_path):
    finding = judge(tmp_path, Drawing(rings=(RING, (5.0, 5.0, 12.0, 12.0))))
    assert finding.passed, finding.faults


def square_ring(left, bottom, size):
    outer = db.Region(db.Box(left, bottom, left + size, bottom + size))
    return list((outer - db.Region(db.Box(left + 1, bottom + 1, left + size - 1, bottom + size - 1))).each())[0]


@pytest.mark.parametrize("reverse", [False, True])
def test_enclosing_takes_the_ring_around_all_and_counts_the_fewest_left_out(reverse):
    devices = [(name, db.Box(x, 10, x + 2, 12)) for name, x in (("first", 10), ("second", 20), ("third", 30))]
    small, middle, large = square_ring(5, 5, 10), square_ring(5, 5, 20), square_ring(0, 0, 40)
    for rings, found, left in (([small, middle], None, 1), ([small, large], large, 0)):
        rings = rings[::-1] if reverse else rings
        print(f"rings of {[ring.bbox().width() for ring in rings]} dbu around {len(devices)} devices")
        polygon, outside = guard_ring.enclosing(rings, devices)
        assert polygon == found
        assert len(outside) == left


@pytest.mark.parametrize("reverse", [False, True])
def test_bands_take_the_largest_hole(reverse):
    holes = [db.Box(1, 1, 30, 19), db.Box(31, 1, 39, 19)]
    holes = holes[::-1] if reverse else holes
    ring = list((db.Region(db.Box(0, 0, 40, 20)) - db.Region(holes[0]) - db.Region(holes[1])).each())[0]
    assert ring.holes() == 2
    assert guard_ring.bands(ring)["right"] == db.Box(30, 1, 40, 19)


# Open, misplaced or mislayered rings

@pytest.mark.parametrize("layer", [rules.ACTIV, rules.PSD, rules.METAL1])
def test_gap_of_one_grid_step_fails(tmp_path, layer):
    print(f"a 5 nm gap in {layer}")
    finding = judge(tmp_path, Drawing(gaps=((layer, 0.005),)))
    assert not finding.passed


def test_gap_in_activ_is_named(tmp_path):
    finding = judge(tmp_path, Drawing(gaps=((rules.ACTIV, 1.0),)))
    assert any(fault.startswith("Activ: not closed") for fault in finding.faults)


@pytest.mark.parametrize("changes", [{"implant": NSD}, {"metal": rules.METAL2}], ids=["nsd_implant", "metal2"])
def test_ring_on_a_wrong_layer_fails(tmp_path, changes):
    print(f"ring drawn with {changes}")
    finding = judge(tmp_path, Drawing(**changes))
    assert not finding.passed


def test_ring_in_nwell_fails(tmp_path):
    finding = judge(tmp_path, Drawing(nwell=True))
    assert any(fault.startswith("NWell") for fault in finding.faults)


@pytest.mark.parametrize("devices", [[(8.0, 8.0), (40.0, 8.0)], [(40.0, 8.0), (8.0, 8.0)], [(8.0, 8.0), (30.0, 8.0)]],
                         ids=["second_outside", "first_outside", "on_the_ring"])
def test_device_left_outside_fails(tmp_path, devices):
    print(f"devices at {devices}")
    finding = judge(tmp_path, Drawing(devices=devices))
    assert not finding.passed
    assert any("the best ring leaves 1 outside" in fault for fault in finding.faults)


def test_side_without_contacts_fails(tmp_path):
    finding = judge(tmp_path, Drawing(bare_side="left"))
    assert finding.faults == ["Cont: no contact joins the rings on the left side, 61 bottom, 61 top, 0 left, 39 right"]


@pytest.mark.parametrize("changes", [{"label": ""}, {"label": "vss"}, {"label_at": (15.0, 10.0)}],
                         ids=["missing", "wrong_name", "off_the_ring"])
def test_label_missing_or_misplaced_fails(tmp_path, changes):
    print(f"label drawn with {changes}")
    finding = judge(tmp_path, Drawing(**changes))
    assert len(finding.faults) == 1 and finding.faults[0].startswith("label")


def test_no_devices_fails(tmp_path):
    finding = judge(tmp_path, Drawing(devices=[]))
    assert not finding.passed


# Unreadable inputs

def test_missing_file_fails(tmp_path, capsys):
    assert guard_ring.main([str(tmp_path / "absent.gds")]) == 1
    assert "no such file" in capsys.readouterr().out


@pytest.mark.parametrize("content", [b"", b"gds2 this is text\n", b"\x00\x06\x00\x02\x02\x58\x00\x1c\x01"],
                         ids=["empty", "text", "truncated"])
def test_file_that_is_not_a_gds_fails(tmp_path, capsys, content):
    path = tmp_path / "core.gds"
    path.write_bytes(content)
    assert guard_ring.main([str(path)]) == 1
    assert "ring-check: FAIL" in capsys.readouterr().out


def test_two_top_cells_fail(tmp_path):
    path = draw(tmp_path / "core.gds")
    layout = db.Layout()
    layout.read(str(path))
    layout.create_cell("stray")
    layout.write(str(path))
    with pytest.raises(guard_ring.RingError, match="2 top cells"):
        guard_ring.check(path)
