# Floor-plan packing tests

import pytest

from pewit.layout.packing import Packer

# A core 20 um wide and 40 um tall on the axis, with a free bay 10 um wide beside its upper half
CORE = [(-10.0, 0.0, 10.0, 20.0), (-10.0, 20.0, -2.0, 40.0), (2.0, 20.0, 10.0, 40.0), (-30.0, 0.0, -28.0, 40.0)]


def placed(packer, *args, **options):
    x, y = packer.place(*args, **options)
    print(f"placed at ({x:.2f}, {y:.2f})")
    return x, y


def test_box_fits_inside_without_growing():
    print("a 2 x 10 um box in the 4 um channel on the axis")
    packer = Packer(CORE, floor=0.0, gap=1.0)
    x, y = placed(packer, 2.0, 10.0, (0.0, 30.0))
    assert x == -1.0 and 21.0 <= y <= 30.0 and y + 10.0 <= 40.0


@pytest.mark.parametrize("target, expected", [((-20.0, 5.0), (-22.0, 0.0)), ((-20.0, 35.0), (-22.0, 30.0))])
def test_nearer_of_two_free_places_wins_in_both_orders(target, expected):
    print(f"a 4 x 10 um box between the core and the left wall, near {target}")
    packer = Packer(CORE, floor=0.0, gap=1.0)
    assert placed(packer, 4.0, 10.0, target) == expected


@pytest.mark.parametrize("width, height, grows", [(2.0, 30.0, "side"), (30.0, 2.0, "top")])
def test_box_that_fits_nowhere_grows_the_cell_least(width, height, grows):
    print(f"a {width} x {height} um box that the 20 x 40 um cell can't hold, which should grow its {grows}")
    packer = Packer(CORE[:1] + [(-10.0, 20.0, 10.0, 40.0)], floor=0.0, gap=1.0)
    x, y = placed(packer, width, height, (0.0, 20.0))
    if grows == "side":
        assert x in (-13.0, 11.0)
    else:
        assert y == 41.0


def test_pair_needs_its_mirror_free():
    print("a pair in a bay that is free on the right and taken on the left")
    packer = Packer(CORE + [(-28.0, 0.0, -11.0, 40.0)], floor=0.0, gap=1.0)
    x, y = placed(packer, 4.0, 10.0, (20.0, 30.0), pair=True)
    assert x >= 29.0 or y >= 41.0


def test_gap_holds_to_the_limit():
    print("a 1 um gap: a box 1 um from the core is free and one 0.99 um from it is not")
    packer = Packer(CORE, floor=0.0, gap=1.0)
    assert packer.free((11.0, 0.0, 12.0, 5.0))
    assert not packer.free((10.99, 0.0, 12.0, 5.0))
    assert not packer.free((11.0, -0.01, 12.0, 5.0))


def test_level_keeps_the_box_across_its_row():
    print("a 4 x 6 um box that must span y = 18")
    packer = Packer(CORE, floor=0.0, gap=1.0)
    x, y = placed(packer, 4.0, 6.0, (20.0, 30.0), level=18.0)
    assert y <= 18.0 <= y + 6.0


def test_reach_takes_a_near_place_over_growth():
    print("a 30 x 2 um box near the core's right side, within 12 um, grows the side rather than the top")
    packer = Packer(CORE, floor=0.0, gap=1.0)
    x, y = placed(packer, 30.0, 2.0, (10.0, 10.0), reach=12.0)
    assert x == 11.0 and y <= 20.0


@pytest.mark.parametrize("boxes", [[], [(0.0, 0.0, -1.0, 1.0)], [(0.0, 0.0, 1.0)], [("a", 0.0, 1.0, 1.0)]])
def test_missing_or_garbled_boxes_fail(boxes):
    print(f"boxes {boxes}")
    with pytest.raises(ValueError):
        Packer(boxes, floor=0.0, gap=1.0)


def test_below_keeps_the_top_under_a_height():
    print("a 2 x 10 um box near y = 30 that must keep its top under y = 15")
    packer = Packer(CORE, floor=0.0, gap=1.0)
    x, y = placed(packer, 2.0, 10.0, (15.0, 30.0), below=15.0)
    assert y + 10.0 <= 15.0
