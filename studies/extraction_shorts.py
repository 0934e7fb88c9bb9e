# Wire shorts on an extracted netlist

"""Write a copy of an extracted mixer netlist with the wire resistance of chosen nets taken out.

Every parasitic resistor whose two ends lie on one of the named nets is set to 1 mOhm, and every other line is
copied unchanged. The extraction document runs the benches on such copies to show how much of a figure rests
on the wiring of those nets, for example the emitter nets e1 and e2 behind the input P1dB.

Run from the repository root:
    .venv/bin/python studies/extraction_shorts.py NETLIST e1,e2 -o COPY
and then run studies/extraction_benches.py on the copy.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pewit import extraction  # noqa: E402

SHORT_OHMS = "1e-3"


def shorted(text, nets):
    """The netlist text with the parasitic resistors inside `nets` set to 1 mOhm, and their count."""
    lines, count = [], 0
    for line in text.splitlines():
        words = line.split()
        if len(words) == 4 and words[0][0] in "rR" and "=" not in line:
            first, second = (extraction.net_of(extraction.node_name(word)) for word in words[1:3])
            if first == second and first in nets:
                line = " ".join(words[:3] + [SHORT_OHMS])
                count += 1
        lines.append(line)
    return "\n".join(lines) + "\n", count


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", help="nets whose wire resistance is taken out, such as e1,e2")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    # Check every net before writing
    nets = set(arguments.nets.split(","))
    netlist = extraction.read_netlist(arguments.netlist)
    known = {extraction.net_of(node) for device in netlist.devices for node in device.nodes}
    unknown = sorted(nets - known)
    if unknown:
        print(f"extraction_shorts: {arguments.netlist} has no net {', '.join(unknown)}", file=sys.stderr)
        return 1

    text, count = shorted(arguments.netlist.read_text(), nets)
    if count == 0:
        print(f"extraction_shorts: no parasitic resistor lies inside {arguments.nets}", file=sys.stderr)
        return 1
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text)
    print(f"extraction_shorts: {count} resistors inside {arguments.nets} set to {SHORT_OHMS} ohm in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
