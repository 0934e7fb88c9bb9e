# Leakage step study tests

import pytest

from studies import leakage_step

DECK = """* leakage
.control
foreach rf 20 32 44
  tran 0.5p 2n 0 0.5p
end
.endc
"""


def test_largest_step_is_rewritten_and_the_grid_kept():
    text = leakage_step.rewritten(DECK, 1.5)
    print(text)
    assert "  tran 0.5p 2n 0 1.5p\n" in text
    assert text.replace("1.5p\n", "0.5p\n") == DECK


@pytest.mark.parametrize("deck", [DECK.replace("tran 0.5p 2n 0 0.5p", "tran 0.25p 2n 0 0.25p"),
                                  DECK.replace("end\n", "tran 0.5p 2n 0 0.5p\nend\n"), "garbled\n"])
def test_deck_without_one_tran_line_fails(deck):
    with pytest.raises(leakage_step.StudyError):
        leakage_step.rewritten(deck, 2)


def test_missing_sample_folder_fails(tmp_path):
    with pytest.raises(leakage_step.StudyError, match="lacks run.sp"):
        leakage_step.run(tmp_path, tmp_path / "out", "tt_sample_1", 1.0)


def test_table_gives_each_move_from_the_first_step():
    results = {("tt_sample_1", 0.5): (20.0, [-40.0, -45.0, -47.5]),
               ("tt_sample_1", 2.0): (8.0, [-40.25, -44.5, -47.5])}
    lines = leakage_step.table(["tt_sample_1"], [0.5, 2.0], results)
    print("\n".join(lines))
    assert lines[2] == "| tt_sample_1 | 0.5 ps | 20.0 s | -40.000 | -45.000 | -47.500 |"
    assert lines[3] == "| tt_sample_1 | 2 ps | 8.0 s | -40.250 (-0.250) | -44.500 (+0.500) | -47.500 (+0.000) |"
