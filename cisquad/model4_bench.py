import re
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from cisquad import deck, measure, model, model_bench
from cisquad.model import Admittance, Filter, Passives, Transconductance
from cisquad.waveform import MeasurementError, read_wrdata

# CELLS AND DECKS
TOP = ("cells/cisquad4.spice", "cisquad4")
SECTION = ("cells/section.spice", "section")
CISQUAD = ("cells/cisquad.spice", "cisquad")
AC_DECK = "benches/model4_ac.sp"
BLOCK_DECKS = ("benches/model_blocks.sp", "benches/model4_blocks.sp")
# CISQUAD's block deck drives IN through the source resistor of this line
SOURCE_LINE = ("benches/model_blocks.sp", "rsrc")

# The cascade's port line is read from its cell. The AC deck drives these ports from its own nets; the outputs
# stay open, and the next-stage gates sit on LP, BP and HP; every other port is a VDDA-logic control (PD, the
# test enables, SEL), held low: powered, both sections filters.
DECK_NETS = {"VDDA": "vdda", "VSS": "0", "IN": "in", "IREF": "iref"}
OUTPUT_PORTS = ("LP", "BP", "HP", "BP_A", "SLICE")
LOADED_PORTS = ("LP", "BP", "HP")
GROUND = "vss"

# A section's nodes in the model, by the section cell's ports
SECTION_NODES = {"bp": "BP", "lp": "LP", "hp": "HP"}


# NETLIST

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.IGNORECASE)


def spice_number(text):
    """A SPICE value: 20f = 20e-15, 1k = 1e3, 1meg = 1e6; letters after the scale (a unit) are passed over."""
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise MeasurementError(f"not a SPICE number: {text}")
    scale = SCALE[match.group(2).lower()] if match.group(2) else 1.0
    return float(match.group(1)) * scale


@dataclass(frozen=True)
class Element:
    """One netlist line: nodes in lower case; an X instance's subcircuit as model and its name=value words as
    params, a primitive's value as value."""

    name: str
    nodes: tuple
    model: str = ""
    value: str = ""
    params: tuple = ()

    def param(self, key):
        for word in self.params:
            name, _, value = word.partition("=")
            if name.lower() == key:
                return spice_number(value)
        raise MeasurementError(f"{self.name}: no {key}")

    def line(self, renamed):
        """The element's line under its own name with nodes renamed ({old: new}, others kept)."""
        nodes = [renamed.get(node, node) for node in self.nodes]
        return " ".join([self.name] + nodes + [self.model or self.value] + list(self.params))


@dataclass(frozen=True)
class Subckt:
    name: str
    ports: tuple       # as written
    elements: tuple


def logical_lines(text):
    """Lines with continuations joined and comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise MeasurementError("a continuation line with nothing to continue")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def parse_element(line):
    words = line.split()
    name = words[0].lower()
    positional = [word for word in words[1:] if "=" not in word]
    params = tuple(word for word in words[1:] if "=" in word)
    if name.startswith("x"):
        if len(positional) < 2:
            raise MeasurementError(f"{name}: no nodes or subcircuit")
        return Element(name, tuple(node.lower() for node in positional[:-1]), model=positional[-1].lower(),
                       params=params)
    if len(positional) < 3:
        raise MeasurementError(f"{name}: no value")
    return Element(name, tuple(node.lower() for node in positional[:2]), value=positional[2], params=params)


def read_subckt(path, name):
    """Subcircuit name of a SPICE file: its ports and its element lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    ports, elements, inside = None, [], False
    for line in logical_lines(path.read_text()):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            if ports is not None:
                raise MeasurementError(f"{path}: two subcircuits {name}")
            ports, inside = tuple(word for word in words[2:] if "=" not in word), True
        elif keyword == ".ends":
            inside = False
        elif inside and not keyword.startswith("."):
            elements.append(parse_element(line))
    if ports is None:
        raise MeasurementError(f"{path}: no subcircuit {name}")
    return Subckt(name, ports, tuple(elements))


def instances_of(top, cell):
    return [element for element in top.elements if element.model == cell.name]


def port_nets(instance, cell):
    """{port of the cell, upper case: its net in the top} for one instance."""
    if len(instance.nodes) != len(cell.ports):
        raise MeasurementError(f"{instance.name}: {len(instance.nodes)} nodes for {len(cell.ports)} ports")
    return {port.upper(): net for port, net in zip(cell.ports, instance.nodes)}


def sections_in_series(top, section):
    """[(nets of A), (nets of B)]: the two section instances in signal order, A driven from the top's IN, B
    from A's BP."""
    nets = [port_nets(instance, section) for instance in instances_of(top, section)]
    if len(nets) != 2:
        raise MeasurementError(f"{top.name}: {len(nets)} sections, not two")
    first = [n for n in nets if n["IN"] == "in"]
    if len(first) != 1:
        raise MeasurementError(f"{top.name}: no single section driven from IN")
    second = [n for n in nets if n["IN"] == first[0]["BP"]]
    if len(second) != 1:
        raise MeasurementError(f"{top.name}: no section driven from the first section's BP")
    return [first[0], second[0]]


def _one(elements, what, kind, nodes):
    found = [e for e in elements if kind in e.model and set(e.nodes[:len(nodes)]) == set(nodes)]
    if len(found) != 1:
        raise MeasurementError(f"{len(found)} {what} between {' and '.join(nodes)}, not one")
    return found[0]


def copy_width(elements, drain, gates):
    """{'pfet': width, 'nfet': width} of the transistors with their drain on drain and their gate on one of gates."""
    widths = {"pfet": 0.0, "nfet": 0.0}
    for element in elements:
        kind = "pfet" if "pfet" in element.model else "nfet" if "nfet" in element.model else None
        if kind and element.nodes[0] == drain and element.nodes[1] in gates:
            widths[kind] += element.param("w")
    return widths


@dataclass(frozen=True)
class SectionNetlist:
    """A cascade section as drawn: its nets, C1, C2, R1 and R2, gmQ's always-on BP copy as a ratio of
    CISQUAD's, the top's wire loads on its outputs and which of them carry a next-stage gate in the bench."""

    nets: dict
    passives: dict       # "c1", "c2", "r1", "r2": Element
    copy_ratio: float
    wire_f: dict         # model node: F
    loaded: tuple        # model nodes


def section_netlists(top, section, cisquad):
    """Both sections of the cascade in signal order, read from the cells."""
    single = port_nets(_only(instances_of(cisquad, section), cisquad.name), section)
    reference = copy_width(cisquad.elements, single["BP"], (single["VCP"], single["VNC"]))
    if min(reference.values()) <= 0:
        raise MeasurementError(f"{cisquad.name}: no gmQ BP copy on {single['BP']}")
    result = []
    for nets in sections_in_series(top, section):
        bp, lp, hp = nets["BP"], nets["LP"], nets["HP"]
        passives = {"c1": _one(top.elements, "C1", "cap_mim", (bp, GROUND)),
                    "c2": _one(top.elements, "C2", "cap_mim", (lp, GROUND)),
                    "r1": _one(top.elements, "R1", "res_", (bp, nets["R1N"])),
                    "r2": _one(top.elements, "R2", "res_", (hp, nets["VCM"]))}
        on = copy_width(top.elements, bp, (nets["VCP"], nets["VNC"]))
        test = copy_width(top.elements, bp, (nets["VCPT"], nets["VNCT"]))
        ratios = {kind: on[kind] / reference[kind] for kind in on}
        if abs(ratios["pfet"] - ratios["nfet"]) > 1e-6 * ratios["nfet"]:
            raise MeasurementError(f"section on {bp}: gmQ BP copy {ratios['pfet']:.4g}:1 up, "
                                   f"{ratios['nfet']:.4g}:1 down")
        # the section's copies, always-on and test-mode, hang CISQUAD's copy capacitance on BP
        for kind in on:
            if abs((on[kind] + test[kind]) / reference[kind] - 1) > 0.01:
                raise MeasurementError(f"section on {bp}: gmQ BP copies of {(on[kind] + test[kind]):.4g} um "
                                       f"{kind} against CISQUAD's {reference[kind]:.4g} um")
        wire = {node: 0.0 for node in SECTION_NODES}
        for element in top.elements:
            if element.name.startswith("c") and GROUND in element.nodes:
                for node, port in SECTION_NODES.items():
                    if nets[port] in element.nodes:
                        wire[node] += spice_number(element.value)
        loaded = tuple(node for node, port in SECTION_NODES.items()
                       if nets[port] in {p.lower() for p in LOADED_PORTS})
        result.append(SectionNetlist(nets, passives, ratios["nfet"], wire, loaded))
    return result


def _only(items, where):
    if len(items) != 1:
        raise MeasurementError(f"{where}: {len(items)} sections, not one")
    return items[0]


def source_ohm(root):
    """The source resistance of CISQUAD's block deck at IN."""
    path, name = SOURCE_LINE
    for line in logical_lines((Path(root) / path).read_text()):
        if line.split()[0].lower() == name:
            return spice_number(parse_element(line).value)
    raise MeasurementError(f"{path}: no {name}")


# DECK FILES

def dut_lines(ports, cell):
    """The AC deck's cascade: one instance on the deck's nets, a source holding each control low, and the
    next-stage gates."""
    nets, controls = [], []
    for port in ports:
        key = port.upper()
        if key in DECK_NETS:
            nets.append(DECK_NETS[key])
        else:
            nets.append(port.lower())
            if key not in OUTPUT_PORTS:
                controls.append(port.lower())
    missing = [port for port in list(DECK_NETS) + ["BP_A"] + list(LOADED_PORTS)
               if port not in {p.upper() for p in ports}]
    if missing:
        raise MeasurementError(f"{cell}: no port {', '.join(missing)}")
    lines = ["* CASCADE", f"xdut {' '.join(nets)} {cell}", "* CONTROLS, LOW"]
    lines += [f"v{net} {net} 0 0" for net in controls]
    lines.append("* NEXT-STAGE GATES")
    lines += [f"xload_{port.lower()} {port.lower()} 0 gate_load" for port in LOADED_PORTS]
    return lines


def write_copy_top(folder):
    """model4_copy.spice from model_active.spice: cisquad_copy, the same top with gmQ's BP copy (its
    transistors with their drain on BP) taken to a last port COPY."""
    path = Path(folder) / "model_active.spice"
    lines, moved = [], 0
    for line in path.read_text().splitlines():
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends") and len(words) > 1:
            words[1] = "cisquad_copy"
            if words[0].lower() == ".subckt":
                words.append("copy")
            line = " ".join(words)
        elif words and words[0].lower().startswith("x") and len(words) > 2 and words[1].lower() == "bp" \
                and "fet" in " ".join(words).lower():
            words[1] = "copy"
            line = " ".join(words)
            moved += 1
        lines.append(line)
    if moved == 0:
        raise MeasurementError(f"{path}: no transistor with its drain on BP")
    (Path(folder) / "model4_copy.spice").write_text("\n".join(lines) + "\n")


# the block deck's held node for each passive, and the held far end
PASSIVE_NODES = {"c1": "pc1", "c2": "pc2", "r1": "pr1", "r2": "pr2"}


def passive_lines(section):
    """The section's C1, C2, R1 and R2 as drawn, each from its held node to VSS or to the held far end
    pref, under the block deck's names xc1, xc2, xr1, xr2."""
    nets = section.nets
    ends = {"c1": nets["BP"], "c2": nets["LP"], "r1": nets["BP"], "r2": nets["HP"]}
    far = {"r1": nets["R1N"], "r2": nets["VCM"]}
    lines = []
    for role, element in section.passives.items():
        renamed = {ends[role]: PASSIVE_NODES[role], GROUND: "0"}
        if role in far:
            renamed[far[role]] = "pref"
        line = element.line(renamed).split()
        lines.append(" ".join([f"x{role}"] + line[1:]))
    return lines


# SECTION MODELS

def at_pin(phasors, into_in, source_ohm):
    """The IN drive's terms per volt at the IN pin, not at the source behind source_ohm: into_in is the
    current into IN per volt there, outputs held, so v(IN) / v(source) = 1 / (1 - source_ohm into_in)."""
    factor = 1 - source_ohm * into_in
    return {key: value * factor if key[1] == "in" else value for key, value in phasors.items()}


def with_copy_ratio(phasors, copy_bp, copy_vcm, ratio):
    """BP's terms with gmQ's BP copy at ratio of the copy measured: its currents for a volt at BP and at VCM
    (each with the other held) scaled, its drain's capacitance kept, since the section's always-on and
    test-mode copies together are the measured copy's size."""
    result = dict(phasors)
    result[("bp", "bp")] = phasors[("bp", "bp")] + (ratio - 1) * copy_bp
    result[("bp", "vcm")] = phasors[("bp", "vcm")] + (ratio - 1) * copy_vcm
    return result


def with_node_current(phasors, node, current):
    """(node, node) with a further current into the node for a volt there."""
    result = dict(phasors)
    result[(node, node)] = phasors[(node, node)] + current
    return result


@dataclass(frozen=True)
class SectionMeasure:
    """What model4_blocks.sp reads for a section at 1 kHz and at its centre, each a current per volt (or, for
    the copy from VCM, per volt at VCM)."""

    frequency_hz: np.ndarray
    into_in: np.ndarray
    copy_bp: np.ndarray
    copy_vcm: np.ndarray
    gate: np.ndarray          # into the next-stage gate's node
    r1_end: np.ndarray        # into R1's BP end, far end held
    r2_end: np.ndarray        # into R2's HP end


def section_phasors(phasors, measured, section, source):
    """The cascade section's block phasors from CISQUAD's: IN at the pin, gmQ's BP copy at the section's
    ratio, the next-stage gates taken off where the cascade has none, the top's wire loads and the end
    capacitance of R1 and R2 added (their conductance is in the passives)."""
    result = at_pin(phasors, measured.into_in, source)
    result = with_copy_ratio(result, measured.copy_bp, measured.copy_vcm, section.copy_ratio)
    s = 2j * np.pi * measured.frequency_hz
    for node in SECTION_NODES:
        extra = -s * section.wire_f[node]
        if node not in section.loaded:
            extra = extra - measured.gate
        result = with_node_current(result, node, extra)
    result = with_node_current(result, "bp", 1j * measured.r1_end.imag)
    return with_node_current(result, "hp", 1j * measured.r2_end.imag)


def read_section_measure(folder):
    values = {}
    frequency = None
    for name, column in (("input", "in"), ("gate", "gate")):
        read, scale = model.read_phasors(folder / f"model4_{name}.txt", (column,))
        values[name] = read[column]
        frequency = scale
    for drive in ("bp", "vcm"):
        read, _ = model.read_phasors(folder / f"model4_copy_{drive}.txt", ("copy", "vcm"))
        values[drive] = read
    passives, _ = model.read_phasors(folder / "model_passives.txt", ("r1", "r2"))
    copy_vcm = values["vcm"]["copy"] / values["vcm"]["vcm"]
    copy_bp = values["bp"]["copy"] - copy_vcm * values["bp"]["vcm"]
    return SectionMeasure(np.asarray(frequency), values["input"], copy_bp, copy_vcm, values["gate"],
                          passives["r1"], passives["r2"])


def section_filter(folder, section, source):
    """(Filter of the section, the current into its IN per volt there at its centre as an admittance term)."""
    phasors, _, f_op = model_bench.read_block_phasors(folder)
    measured = read_section_measure(folder)
    if abs(measured.frequency_hz[-1] / f_op - 1) > 1e-6:
        raise MeasurementError(f"{folder}: block decks at {f_op:.6g} and {measured.frequency_hz[-1]:.6g} Hz")
    terms = model_bench.block_terms(section_phasors(phasors, measured, section, source), f_op)
    passives = model_bench.read_passives(folder, f_op)
    return Filter(passives, terms), Admittance.from_phasor(measured.into_in[-1], f_op)


# TRANSISTOR SWEEP

def read_cascade_sweep(path):
    """(frequency, A's BP over IN, B's BP over A's BP) from model4_ac.sp's sweep."""
    names = [f"{node}_{part}" for node in ("in", "bp_a", "bp") for part in ("re", "im")]
    data = read_wrdata(path, names)
    v = {node: data[f"{node}_re"] + 1j * data[f"{node}_im"] for node in ("in", "bp_a", "bp")}
    if np.any(v["in"] == 0) or np.any(v["bp_a"] == 0):
        raise MeasurementError(f"{path}: a zero input")
    return data["scale"], v["bp_a"] / v["in"], v["bp"] / v["bp_a"]


def read_param(path, name):
    path = Path(path)
    match = re.search(rf"\b{name}=(\S+)", path.read_text()) if path.is_file() else None
    if not match:
        raise MeasurementError(f"{path}: no {name}")
    return spice_number(match.group(1))


# FIGURES

def edge_centre_and_q(frequency_hz, response):
    """(f0, Q) of a band-pass response: f0 the geometric mean of its -3 dB edges, Q f0 over their distance."""
    low, high = measure.band_edges(frequency_hz, np.abs(response))
    centre = model.geometric_centre(low, high)
    return centre, centre / (high - low)


def cascade_figures(frequency_hz, h_a, h_b):
    """Each section's f0 and Q from its own input to its own BP, and the cascade's centre and -3 dB bandwidth
    from IN to B's BP."""
    (f_a, q_a), (f_b, q_b) = (edge_centre_and_q(frequency_hz, h) for h in (h_a, h_b))
    low, high = measure.band_edges(frequency_hz, np.abs(h_a * h_b))
    return {"fa": f_a, "qa": q_a, "fb": f_b, "qb": q_b, "fc": model.geometric_centre(low, high), "bw": high - low}


def bench_figures(root, folder, header, netlist):
    root, folder = Path(root), Path(folder)
    top, section, cisquad = (read_subckt(root / path, name) for path, name in (TOP, SECTION, CISQUAD))
    sections = section_netlists(top, section, cisquad)
    source = source_ohm(root)

    # the transistor cascade, IREF trimmed for a 2.0 MHz centre
    (folder / "model4_dut.spice").write_text("\n".join(dut_lines(top.ports, top.name)) + "\n")
    deck.run(deck.prepare(root, folder, AC_DECK, header, netlist))
    frequency_hz, h_a, h_b = read_cascade_sweep(folder / "model4_ac.txt")
    transistors = cascade_figures(frequency_hz, h_a, h_b)
    iref = read_param(folder / "model4_operating.spice", "iref")

    # each section's blocks at that IREF and at its own centre
    sections_model = []
    for label, drawn, f_op in zip("ab", sections, (transistors["fa"], transistors["fb"])):
        work = folder / label
        work.mkdir(exist_ok=True)
        (work / "model_operating.spice").write_text(f".param iref={iref:.6e} fop={f_op:.6e}\n")
        model_bench.write_active_top(root, work)
        write_copy_top(work)
        (work / "model4_passives.spice").write_text("\n".join(passive_lines(drawn)) + "\n")
        for name in BLOCK_DECKS:
            deck.run(deck.prepare(root, work, name, header, netlist))
        sections_model.append(section_filter(work, drawn, source))
    (a, input_at_fa), (b, _) = sections_model
    # B's input, the section cell's, as measured at A's centre: it loads A's BP
    b.terms[model.INPUT_LOAD] = input_at_fa
    cascade = model.Cascade(a, b)
    fitted = cascade_figures(frequency_hz, *cascade.sections(frequency_hz))

    yield "iref_ua", iref * 1e6
    yield "fa_mhz", transistors["fa"] / 1e6
    yield "fb_mhz", transistors["fb"] / 1e6
    yield "fa_model_mhz", fitted["fa"] / 1e6
    yield "fb_model_mhz", fitted["fb"] / 1e6
    yield "f0_a_err_pct", 100 * (fitted["fa"] / transistors["fa"] - 1)
    yield "f0_b_err_pct", 100 * (fitted["fb"] / transistors["fb"] - 1)
    yield "fc_mhz", transistors["fc"] / 1e6
    yield "fc_model_mhz", fitted["fc"] / 1e6
    yield "bw_mhz", transistors["bw"] / 1e6
    yield "bw_model_mhz", fitted["bw"] / 1e6
    yield "qa", transistors["qa"]
    yield "qa_model", fitted["qa"]
    yield "qb", transistors["qb"]
    yield "qb_model", fitted["qb"]


# PRINTED SECTIONS
# The model alone, from what each section's benches print under the model bench's names, and B's input
# admittance at the centre.
SECTION_FIGURES = ("gm_a_us", "gm_b_us", "delay_a_ns", "delay_b_ns", "g_bp_us", "c_bp_ff", "g_lp_us",
                   "c_lp_ff", "g_hp_us", "c_hp_ff", "zout_vcm_ohm", "c1_pf", "c2_pf", "r1_kohm", "r2_kohm",
                   "f0_tran_mhz")
INPUT_FIGURES = ("g_in_us", "c_in_ff")

SWEEP_HZ = np.geomspace(0.5e6, 8e6, 4001)
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")


def read_figures(path, names):
    """{name: value} from the `name = value` lines of a bench's output; other lines are passed over."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such file")
    figures = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        try:
            figures[match.group(1)] = float(match.group(2))
        except ValueError as error:
            raise MeasurementError(f"{path}: unreadable figure {line.strip()}") from error
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path}: no {', '.join(missing)}")
    values = {name: figures[name] for name in names}
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasurementError(f"{path}: a figure is not finite")
    return values


def section_from_figures(figures):
    """A section's nodal model from its printed figures: the signal path's equations (CISQUAD architecture,
    "Signal path") with each gm's delay and each output's own admittance,

        i(BP) = gmA (IN - LP) - g_bp (BP - VCM) - s c_bp BP,
        i(LP) = gmB (BP - VCM) - (g_lp + s c_lp) LP,
        i(HP) = -gmA (IN - LP) - (g_hp + s c_hp) HP,
        i(VCM) = -VCM / |Z_vcm|,

    gmA and gmB carrying exp(-s tau); the damping at BP takes VCM as its reference, as gmQ's and gmX's copies
    do. The buffer's impedance at the centre is taken as a resistance, and what the block decks see the vcm
    buffer pass to each output is not among the printed figures, so it is left out."""
    gm_a = figures["gm_a_us"] * 1e-6
    gm_b = figures["gm_b_us"] * 1e-6
    tau_a = figures["delay_a_ns"] * 1e-9
    tau_b = figures["delay_b_ns"] * 1e-9
    g_bp = figures["g_bp_us"] * 1e-6
    terms = {
        ("bp", "in"): Transconductance(gm_a, tau_a),
        ("bp", "lp"): Transconductance(-gm_a, tau_a),
        ("hp", "in"): Transconductance(-gm_a, tau_a),
        ("hp", "lp"): Transconductance(gm_a, tau_a),
        ("lp", "bp"): Transconductance(gm_b, tau_b),
        ("lp", "vcm"): Transconductance(-gm_b, tau_b),
        ("bp", "bp"): Admittance(-g_bp, -figures["c_bp_ff"] * 1e-15),
        ("bp", "vcm"): Admittance(g_bp),
        ("lp", "lp"): Admittance(-figures["g_lp_us"] * 1e-6, -figures["c_lp_ff"] * 1e-15),
        ("hp", "hp"): Admittance(-figures["g_hp_us"] * 1e-6, -figures["c_hp_ff"] * 1e-15),
        ("vcm", "vcm"): Admittance(-1 / figures["zout_vcm_ohm"]),
    }
    passives = Passives(c1_f=figures["c1_pf"] * 1e-12, c2_f=figures["c2_pf"] * 1e-12,
                        r1_ohm=figures["r1_kohm"] * 1e3, r2_ohm=figures["r2_kohm"] * 1e3)
    for name, value in vars(passives).items():
        if value <= 0:
            raise MeasurementError(f"passive {name} = {value}")
    return Filter(passives, terms)


def input_term(figures):
    """B's input as its term (in, in): -Y_in = -(g_in + s c_in)."""
    return Admittance(-figures["g_in_us"] * 1e-6, -figures["c_in_ff"] * 1e-15)


def printed_figures(path_a, path_b):
    """Each section's centre on the model against the transistors' (each from its own input to its own BP,
    A loaded by B's input), and the model cascade's -3 dB bandwidth."""
    printed_a = read_figures(path_a, SECTION_FIGURES)
    printed_b = read_figures(path_b, SECTION_FIGURES + INPUT_FIGURES)
    section_b = section_from_figures(printed_b)
    section_b.terms[model.INPUT_LOAD] = input_term(printed_b)
    cascade = model.Cascade(section_from_figures(printed_a), section_b)

    (f0_a, _), (f0_b, _) = model.section_centres_and_q(cascade, SWEEP_HZ)
    low, high = model.band_edges(cascade, SWEEP_HZ)
    yield "f0_a_model_mhz", f0_a / 1e6
    yield "f0_a_err_pct", 100 * (f0_a / (printed_a["f0_tran_mhz"] * 1e6) - 1)
    yield "f0_b_model_mhz", f0_b / 1e6
    yield "f0_b_err_pct", 100 * (f0_b / (printed_b["f0_tran_mhz"] * 1e6) - 1)
    yield "centre_mhz", model.geometric_centre(low, high) / 1e6
    yield "bw_mhz", (high - low) / 1e6


def main(argv=None):
    """The command bench with no arguments (signoff's run folder, header and cells from the environment);
    with two files of printed section figures, the model alone."""
    argv = sys.argv if argv is None else argv
    if len(argv) == 1:
        return deck.command("model4_bench", bench_figures)
    if len(argv) != 3:
        print("usage: python -m cisquad.model4_bench [SECTION_A SECTION_B]", file=sys.stderr)
        return 2
    return deck.print_figures("model4_bench", lambda: printed_figures(argv[1], argv[2]))


if __name__ == "__main__":
    sys.exit(main())
