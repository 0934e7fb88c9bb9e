# Layout generator tests

from pathlib import Path

from pewit import evaluate

CASES = Path(__file__).parent / "cases"


def test_refused_sizing_exits_one_with_its_reason(tmp_path):
    print("drawing a sizing with five units per quad device, one past the quad block's range")
    output = tmp_path / "mixer.gds"
    done = evaluate.generate(CASES / "layout_quad_five_units.toml", output)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "layout: the quad block is drawn for 1 to 4 units per quad device" in done.stderr
    assert not output.exists()
