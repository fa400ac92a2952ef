"""Power-down supply current of the whole chip, as a command bench: the analog circuit from benches/pd.sp and
the counter's synthesised cells as the kit's transistors, each simulated at the corner."""

import os
import re
import sys
from pathlib import Path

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
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        print(f"pd_bench: {error} is not set", file=sys.stderr)
        return 2
    try:
        results = list(figures(Path.cwd(), folder, header, netlist))
    except (MeasurementError, OSError) as error:
        print(f"pd_bench: {error}", file=sys.stderr)
        return 1
    for name, value in results:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
