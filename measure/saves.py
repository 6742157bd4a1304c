import sys

from . import MeasureError
from .devices import read_listing
from .raw import GROUND


def terminal_nodes(devices):
    """Every drain, gate, source and bulk net of the listing's MOS devices, in the listing's order."""
    nodes = {}
    for device in devices:
        for node in (device.drain, device.gate, device.source, device.bulk):
            if node not in GROUND:
                nodes.setdefault(node, None)
    return list(nodes)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 2:
        print("usage: python3 -m measure.saves LISTING OUT", file=sys.stderr)
        return 2
    try:
        nodes = terminal_nodes(read_listing(argv[0]))
    except MeasureError as error:
        print(f"measure.saves: {error}", file=sys.stderr)
        return 1
    with open(argv[1], "w", encoding="utf-8") as handle:
        handle.write(" ".join(f"v({node})" for node in nodes) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
