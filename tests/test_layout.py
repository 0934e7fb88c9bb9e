# Layout generator tests

from pathlib import Path

from pewit import evaluate

CASES = Path(__file__).parent / "cases"


def test_refused_sizing_exits_one_with_its_reason(tmp_path):
    print("drawing a sizing with one unit per quad device, which the quad block does not draw")
    output = tmp_path / "mixer.gds"
    done = evaluate.generate(CASES / "hand_nx1_tt.toml", output)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "layout: the quad block is drawn for two Nx = 1 units per quad device" in done.stderr
    assert not output.exists()
