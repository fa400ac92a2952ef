"""Power-down supply current of the whole chip, as a command bench: the analog circuit from benches/pd.sp and
the counter's synthesised cells as the kit's transistors, each simulated at the corner."""

import re
import sys

from cisquad import deck, post
from cisquad.waveform import MeasurementError


def figures(root, folder, header, netlist):
    log = deck.run(deck.prepare(root, folder, "benches/pd.sp", header, netlist))
    found = dict(re.findall(r"^(i_in_ua) = (\S+)$", log, re.M))
    if "i_in_ua" not in found:
        raise MeasurementError("pd.sp printed no i_in_ua")
    yield "i_in_ua", float(found["i_in_ua"])
    yield from post.pd(folder)


def main():
    return deck.command("pd_bench", figures)


if __name__ == "__main__":
    sys.exit(main())
