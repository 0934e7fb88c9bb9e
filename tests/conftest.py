# Shared test fixtures

from pathlib import Path

import pytest

from pewit import design, space

ROOT = Path(__file__).parent.parent


@pytest.fixture(scope="module")
def mapped_start():
    """The mixer space, the committed sizing, its point, and the sizing that the point maps back to."""
    mixer_space = space.check_mixer(space.read(ROOT / "design" / "space.toml"))
    start = design.read(ROOT / "design" / "mixer.toml")
    point = space.mixer_point(start)
    print(f"mapping the committed point back, {len(point)} variables")
    baseline, _ = space.mixer_sizing(point, start)
    return mixer_space, start, point, baseline
