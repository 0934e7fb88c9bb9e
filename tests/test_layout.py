# Layout generator tests

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases"
GENERATOR = ROOT / "pewit" / "layout" / "mixer.py"


def generate(sizing, output):
    environment = dict(os.environ, KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '')}/ihp-sg13g2/libs.tech/klayout",
                       TMPDIR=str(output.parent))
    return subprocess.run(["klayout", "-zz", "-r", str(GENERATOR), "-rd", f"sizing={sizing}", "-rd", f"output={output}"],
                          capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL, cwd=ROOT,
                          timeout=300)


def test_refused_sizing_exits_one_with_its_reason(tmp_path):
    print("drawing a sizing with three units per quad device")
    output = tmp_path / "mixer.gds"
    done = generate(CASES / "layout_quad_three_units.toml", output)
    print(done.stderr.strip())
    assert done.returncode == 1
    assert "layout: the quad block is drawn for two Nx = 1 units per quad device" in done.stderr
    assert not output.exists()
