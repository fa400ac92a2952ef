"""Power-down supply current of the whole chip, as a command bench: the analog circuit from a deck (benches/pd.sp
for CISQUAD, or the deck named as the argument, benches/c4_pd.sp for CISQUAD4) and the counter's synthesised
cells as the kit's transistors, each simulated at the corner."""

import re
import sys

from cisquad import deck, post
from cisquad.waveform import MeasurementError


def figures(root, folder, header, netlist, source="benches/pd.sp"):
    log = deck.run(deck.prepare(root, folder, source, header, netlist))
    found = dict(re.findall(r"^(i_in_ua) = (\S+)$", log, re.M))
    if "i_in_ua" not in found:
        raise MeasurementError(f"{source} printed no i_in_ua")
    yield "i_in_ua", float(found["i_in_ua"])
    yield from post.pd(folder)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) > 1:
        print("usage: python3 -m cisquad.pd_bench [DECK]", file=sys.stderr)
        return 2
    source = argv[0] if argv else "benches/pd.sp"
    return deck.command("pd_bench", lambda root, folder, header, netlist:
                        figures(root, folder, header, netlist, source))


if __name__ == "__main__":
    sys.exit(main())
