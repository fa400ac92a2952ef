"""The self-test counter as kit cells: a quick synthesis, its cells and the cells that its clock pin drives."""

import json
import os
import re
import subprocess
from pathlib import Path

from cisquad.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
TOP = "selftest"
SOURCES = ["rtl/selftest.sv", "flow/clock_gate.v"]
# cells that the stock flow does not use either: power-domain and probe cells
EXCLUDED = "-dont_use *lpflow* -dont_use *probe*"
LIBERTY_NAME = re.compile(r"^sky130_fd_sc_hd__([a-z]{2})_(n?)(\d+)C_(\d)v(\d+)\.lib$")


def liberty_dir():
    if not os.environ.get("PDK_ROOT"):
        raise MeasurementError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"


def nearest_liberty(folder, process, temp_c, vdd_v):
    """The kit's Liberty file of the same process nearest in temperature, then in supply."""
    candidates = []
    for path in Path(folder).glob("*.lib"):
        match = LIBERTY_NAME.match(path.name)
        if not match or match.group(1) != process:
            continue
        temperature = -float(match.group(3)) if match.group(2) else float(match.group(3))
        voltage = float(f"{match.group(4)}.{match.group(5)}")
        candidates.append((abs(temperature - temp_c), abs(voltage - vdd_v), path.name, path))
    if not candidates:
        raise MeasurementError(f"{folder}: no Liberty file of process {process}")
    return min(candidates)[3]


def synthesise(liberty, folder):
    """Map the counter onto the cells of one Liberty file with Yosys; return the JSON netlist's path."""
    folder = Path(folder)
    netlist = folder / "counter_cells.json"
    sources = " ".join(str(ROOT / source) for source in SOURCES)
    script = (f"read_liberty -lib {liberty}; read_slang --top {TOP} {sources}; "
              f"synth -top {TOP} -flatten; dfflibmap -liberty {liberty}; abc -liberty {liberty} {EXCLUDED}; "
              f"opt_clean; write_json {netlist}")
    log = folder / "counter_yosys.log"
    with open(log, "w") as output:
        result = subprocess.run(["yosys", "-q", "-p", script], stdout=output, stderr=subprocess.STDOUT)
    if result.returncode != 0 or not netlist.is_file():
        raise MeasurementError(f"Yosys could not map the counter, see {log}")
    return netlist


def read_netlist(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    try:
        modules = json.loads(path.read_text())["modules"]
        top = [module for module in modules.values() if module.get("attributes", {}).get("top")]
    except (ValueError, KeyError, AttributeError) as error:
        raise MeasurementError(f"{path}: not a Yosys JSON netlist") from error
    if len(top) != 1:
        raise MeasurementError(f"{path}: {len(top)} top modules, one expected")
    return top[0]


def cell_counts(module, prefix="sky130_fd_sc_hd__"):
    """Instances of each cell type; a cell that is not a kit cell (unmapped logic) raises MeasurementError."""
    counts = {}
    for name, cell in module.get("cells", {}).items():
        kind = cell.get("type", "")
        if not kind.startswith(prefix):
            raise MeasurementError(f"cell {name} is {kind}, not a kit cell")
        counts[kind] = counts.get(kind, 0) + 1
    if not counts:
        raise MeasurementError("the netlist has no cells")
    return counts


def driven_pins(module, port):
    """(cell type, pin) of every cell input tied to a one-bit port."""
    if port not in module.get("ports", {}):
        raise MeasurementError(f"the netlist has no port {port}")
    bits = module["ports"][port]["bits"]
    if len(bits) != 1:
        raise MeasurementError(f"port {port} is {len(bits)} bits wide")
    pins = []
    for cell in module.get("cells", {}).values():
        directions = cell.get("port_directions", {})
        for pin, connected in cell.get("connections", {}).items():
            if connected == bits and directions.get(pin) == "input":
                pins.append((cell["type"], pin))
    if not pins:
        raise MeasurementError(f"port {port} drives no cell")
    return pins


def kit_subckt_pins(path):
    """{cell: its pins in order} from a SPICE file of the kit's cells."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    pins = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) > 2 and words[0].lower() == ".subckt":
            pins[words[1]] = words[2:]
    if not pins:
        raise MeasurementError(f"{path}: no subcircuit")
    return pins


def spice_instances(module, subckt_pins, supply="vddd", ground="0"):
    """One SPICE instance line a cell; port nets are named by port and bit (win_lo3), others by number."""
    names = {}
    for port, description in module.get("ports", {}).items():
        bits = description["bits"]
        for index, bit in enumerate(bits):
            names[bit] = port.lower() + (str(index) if len(bits) > 1 else "")
    constants = {"0": ground, "1": supply}
    lines = []
    for number, (name, cell) in enumerate(sorted(module.get("cells", {}).items())):
        kind = cell.get("type", "")
        if kind not in subckt_pins:
            raise MeasurementError(f"cell {name}: no subcircuit {kind}")
        nodes = []
        for pin in subckt_pins[kind]:
            if pin in ("VPWR", "VPB"):
                nodes.append(supply)
            elif pin in ("VGND", "VNB"):
                nodes.append(ground)
            elif pin in cell.get("connections", {}):
                bit = cell["connections"][pin][0]
                nodes.append(constants[bit] if bit in constants else names.get(bit, f"n{bit}"))
            elif cell.get("port_directions", {}).get(pin) == "input":
                raise MeasurementError(f"cell {name}: input {pin} is not connected")
            else:
                nodes.append(f"open{number}_{pin.lower()}")
        lines.append(f"xcell{number} {' '.join(nodes)} {kind}")
    return lines
