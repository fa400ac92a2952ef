"""The counter's supply current in power-down on the kit's transistors, as a command bench."""

import os
import re
import subprocess
import sys
from pathlib import Path

from cisquad import counter
from cisquad.waveform import MeasurementError

STIMULUS = """
* SUPPLY AND PINS
* PD high and TE, SLICE and the window low; the reference clock runs on, with the benches' edges.
vddd vddd 0 {vddd}
vpd pd 0 {vddd}
vte te 0 0
vslice slice 0 0
vclk clk 0 pulse(0 {vddd} 0 1.5n 1.5n 29.75n 62.5n)
"""

CONTROL = """
.control
set num_threads=1
save i(vddd)
tran 0.5n 1.1u 0 0.5n
meas tran x_idd avg i(vddd) from=0.1u to=1.1u
let i_counter_ua = -x_idd*1e6
echo "i_counter_ua = $&i_counter_ua"
.endc
.end
"""


def deck(header, kit_spice, instances):
    window = "".join(f"v{name}{bit} {name}{bit} 0 0\n" for name in ("win_lo", "win_hi") for bit in range(10))
    return ("counter supply current in power-down, kit transistors\n"
            f".include {header}\n.include {kit_spice}\n\n* COUNTER\n" + "\n".join(instances) + "\n"
            + STIMULUS + window + CONTROL)


def simulate(folder, liberty, netlist):
    """The counter's power-down supply current in amperes, its synthesised cells simulated as kit transistors."""
    for key in ("HEADER",):
        if not os.environ.get(f"SIGNOFF_{key}"):
            raise MeasurementError(f"SIGNOFF_{key} is not set")
    module = counter.read_netlist(netlist)
    kit_spice = counter.liberty_dir().parent / "spice" / "sky130_fd_sc_hd.spice"
    instances = counter.spice_instances(module, counter.kit_subckt_pins(kit_spice))
    path = folder / "counter_pd.sp"
    path.write_text(deck(os.environ["SIGNOFF_HEADER"], kit_spice, instances))
    log = folder / "counter_pd.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", str(path)], stdout=output, stderr=subprocess.STDOUT,
                                cwd=folder)
    text = log.read_text()
    match = re.search(r"^i_counter_ua = (\S+)$", text, re.M)
    if result.returncode != 0 or "aborted" in text or not match:
        raise MeasurementError(f"the counter's simulation failed, see {log}")
    return float(match.group(1)) * 1e-6
