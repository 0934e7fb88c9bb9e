# Mismatch sample order check

"""Write a copy of Magic's netlist that carries klayout-pex's device names and parameters, device by device.

ngspice draws each device's mismatch in netlist order, and `python -m pewit.extraction order` writes
klayout-pex's netlist in the device order of Magic's, so that one seed draws one sample on both. The copy keeps
Magic's parasitics and order and takes the other netlist's names and parameters, so a leakage run of one seed on it
should read close to Magic's own, where another sample would read several dB away.

Run from the repository root, after the order command:
    .venv/bin/python studies/sample_order.py MAGIC ORDERED -o COPY
and then run studies/extraction_benches.py on the copy with --bench leakage --seeds 1.
"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from pewit import extraction  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("magic", type=Path)
    parser.add_argument("ordered", type=Path, help="klayout-pex's netlist in Magic's device order")
    parser.add_argument("-o", "--output", type=Path, required=True)
    arguments = parser.parse_args(argv)

    # Check that the two lists pair model by model
    magic = extraction.read_netlist(arguments.magic)
    ordered = extraction.read_netlist(arguments.ordered)
    models = [device.model for device in magic.devices]
    if models != [device.model for device in ordered.devices]:
        print("sample_order: the two netlists do not list their devices model by model in one order", file=sys.stderr)
        return 1

    # Take the names and parameters over
    for mine, theirs in zip(magic.devices, ordered.devices):
        mine.name, mine.parameters = theirs.name, dict(theirs.parameters)
    arguments.output.parent.mkdir(parents=True, exist_ok=True)
    arguments.output.write_text(extraction.netlist_text(magic, f"{arguments.magic} with the device names and "
                                                               f"parameters of {arguments.ordered}"))
    print(f"sample_order: wrote {arguments.output}, {len(models)} devices")
    return 0


if __name__ == "__main__":
    sys.exit(main())
