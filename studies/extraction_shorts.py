# Wire shorts on an extracted netlist

"""Write a copy of an extracted mixer netlist with the wire resistance of chosen nets taken out.

The wire resistors (Rw) inside the named nets are set to 1 mOhm by the netlist edit of the LO leakage study,
studies/leakage_parts.py, and every other line is copied unchanged. The extraction document runs the benches on
such copies to show how much of a figure rests on the wiring of those nets, for example the emitter nets e1
and e2 behind the input P1dB. It reads signoff's Magic netlists and those that pewit/extraction.py names.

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
from studies import leakage_parts  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("netlist", type=Path)
    parser.add_argument("nets", help="nets whose wire resistance is taken out, such as e1,e2")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    # Check every net before writing
    nets = tuple(arguments.nets.split(","))
    try:
        netlist = extraction.read_netlist(arguments.netlist)
        known = {extraction.net_of(node) for device in netlist.devices for node in device.nodes}
        unknown = sorted(set(nets) - known)
        if unknown:
            raise extraction.ExtractionError(f"{arguments.netlist} has no net {', '.join(unknown)}")
        text, _, count = leakage_parts.edit_extracted(arguments.netlist.read_text(), wires=nets,
                                                      source=str(arguments.netlist))
    except (extraction.ExtractionError, leakage_parts.PartsError) as error:
        print(f"extraction_shorts: {error}", file=sys.stderr)
        return 1

    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(text if text.endswith("\n") else text + "\n")
    print(f"extraction_shorts: {count} wire resistors inside {arguments.nets} set to "
          f"{leakage_parts.SHORT_OHMS} ohm in {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
