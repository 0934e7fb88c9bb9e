# Mixer netlist rendering

import argparse
import sys
from pathlib import Path

import jinja2

from . import design

TEMPLATES = Path(__file__).parent / "templates"


def um(value):
    return f"{value:.2f}u"


def render(sizing_path):
    """The mixer subcircuit for a sizing file, as text."""
    mixer = design.load(sizing_path)
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(TEMPLATES),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    template = environment.get_template("mixer.spice.j2")
    return template.render(m=mixer, um=um, source=Path(sizing_path).as_posix())


def main(argv=None):
    parser = argparse.ArgumentParser(description="Render the mixer netlist from a sizing file.")
    parser.add_argument("sizing", help="sizing file, such as design/mixer.toml")
    parser.add_argument("-o", "--output", default="build/netlist/mixer.spice")
    args = parser.parse_args(argv)
    try:
        text = render(args.sizing)
    except design.SizingError as error:
        print(f"netlist: {error}", file=sys.stderr)
        return 1
    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text(text)
    print(f"netlist: wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
