"""The model bench: operating point and .noise of the whole circuit, single-device and block
simulations at the same corner, then the noise model against the circuit's noise figure.

Run from the project's root with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, as
signoff runs a command bench. Figures are printed as "name = number".
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

from sizing.pick_chi import S11_BOUND_DB

from . import inputs as model_inputs
from . import paper, spice
from .bacwin import Model, least, nearest
from .circuit import GROUND, ModelError, noise_factor

FREQUENCIES = (3.2e9, 4.8e9, 17)
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
BOLTZMANN = 1.380649e-23

# Nets of the top level that are AC ground for the small-signal model: the follower's gate
# bias VFG (held at VDD by the bias block's pfet, whose decoupling and bond wire the model
# leaves out there) and the static controls. VDD is a node of its own, fed through the
# fixture's bond wire and decoupled by bacwin_decap, and so is VSS, returned to ground
# through the fixture's LGROUND.
AC_GROUND = {"vfg", "fast_charge", "bias_on", "clamp_n", "ibias", "step_on"}
# Nets that a block's own switch driver holds at a rail (the follower's and the low-gain
# step's inverters). The bench checks that each sits at a rail in every mode.
AC_GROUND_INSIDE = {"fast_charge_b", "step_on_b"}
RAIL_TOLERANCE_V = 0.05

# gain modes
# The low-gain mode has its own run folder and its figures and curve file carry "_low".
MODES = {
    "high": {"controls": "benches/controls_on.spice", "folder": "", "suffix": "", "step_on": "vss"},
    "low": {"controls": "benches/controls_low.spice", "folder": "low", "suffix": "_low", "step_on": "vdd"},
}
MODEL_NODES = {"rfin": "rfin", "rfout": "rfout", "in": "in", "src": "src", "out": "out", "ld": "ld",
               "vbias": "vbias", "vgate": "vgate", "vcas": "vcas", "vdd": "vdd", "vdd_wire": "vdd_wire", "vss": "vss"}
# ngspice names of the top level's nets, instance X1 in the deck
SPICE_NETS = {"rfin": "rfin", "rfout": "rfout", "vdd": "vdd", "vss": "vss", "fast_charge": "fast_charge",
              "bias_on": "bias_on", "clamp_n": "clamp_n", "ibias": "ibias", "step_on": "step_on"}
# A device makes noise in the model when it carries current or when its channel conducts,
# as a pass switch does at no current. An off device is left quiet, because its drain noise
# would have to ride on a gds of a few fS. In .noise the off M2B gives 0.3% of the low-gain
# mode's added noise at 4.8 GHz, almost all of it from its body resistances.
NOISE_THRESHOLD_A = 1e-6
NOISE_THRESHOLD_S = 1e-6
DEVICE_QUANTITIES = ["gm", "gds", "gmbs", "id", "cdd", "cdg", "cds", "cdb", "cgd", "cgg", "cgs", "cgb",
                     "csd", "csg", "css", "csb", "cbd", "cbg", "cbs", "cbb", "cgso", "cgdo", "cgbo",
                     "capbd", "capbs"]


class BenchError(Exception):
    pass


def ngspice(folder, name, deck):
    with open(os.path.join(folder, name + ".sp"), "w") as handle:
        handle.write(deck)
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(SPICEINIT)
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    # an ngspice error leaves the exit status at 0, so the log is read too
    if result.returncode != 0 or re.search(r"error|fatal|aborted|not available", log, re.IGNORECASE):
        raise BenchError(f"ngspice failed on {name}.sp, see {os.path.join(folder, name + '.log')}")
    return log


def printed(log, names, source):
    values = {}
    for name in names:
        found = re.findall(rf"^{re.escape(name)} = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise BenchError(f"{source}: {name} printed {len(found)} times")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise BenchError(f"{source}: {name} = {found[0]} is not a number")
        if not math.isfinite(values[name]):
            raise BenchError(f"{source}: {name} = {found[0]}")
    return values


def table(path, names):
    """A wrdata table with a header line, frequency first."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            data = np.loadtxt(handle, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"{path}: {error}")
    if header != ["frequency"] + names or data.shape != (FREQUENCIES[2], len(names) + 1):
        raise BenchError(f"{path}: header {header} or shape {data.shape} is not the expected one")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{path}: value out of range")
    return data


class Design:
    """The top level, its blocks as simulated and the fixture, read once."""

    def __init__(self, root, netlist_path):
        with open(os.path.join(root, "cells", "bacwin.spice")) as handle:
            self.top_text = handle.read()
        with open(os.path.join(root, "cells", "bacwin_inductor.spice")) as handle:
            self.inductor_text = handle.read()
        with open(netlist_path) as handle:
            self.cells = spice.subcircuits(handle.read())
        top = spice.subcircuits(self.top_text)
        if "bacwin" not in top:
            raise BenchError("cells/bacwin.spice: no .subckt bacwin")
        self.top = top["bacwin"]
        with open(os.path.join(root, "benches", "fixture.spice")) as handle:
            self.fixture = spice.logical_lines(handle.read())
        self.instances = [spice.instance(line) for line in self.top.lines if line[0].lower() == "x"]
        for name in ("bacwin_esd", "bacwin_core", "bacwin_follower"):
            if name not in self.cells:
                raise BenchError(f"the netlist has no {name}")

    def top_deck_text(self):
        return "\n".join(line for line in self.top_text.splitlines() if not line.lower().startswith(".include"))

    def top_parameter(self, name):
        if name not in self.top.parameters:
            raise BenchError(f"cells/bacwin.spice: the .subckt line gives no {name}")
        return spice.value(self.top.parameters[name])


def net_names(design):
    """For every net of the core and the follower: its ngspice name in the whole circuit, its
    model node (ground for an AC ground) and the block it belongs to."""
    nets = {}
    for item in design.instances:
        if item["model"] not in ("bacwin_core", "bacwin_follower"):
            continue
        cell = design.cells[item["model"]]
        block = "core" if item["model"] == "bacwin_core" else "follower"
        if len(cell.pins) != len(item["nets"]):
            raise BenchError(f"{item['name']}: {len(item['nets'])} nets for {len(cell.pins)} pins")
        mapping = dict(zip(cell.pins, item["nets"]))
        for line in cell.lines:
            words = line.split()
            if words[0].lower().startswith((".", "*")):
                continue
            element = spice.instance(line)
            count = 2 if element["name"][0] == "c" else len(element["nets"])
            for net in element["nets"][:count]:
                if net in mapping:
                    top = mapping[net]
                    spice_name = SPICE_NETS.get(top, f"x1.{top}")
                    node = GROUND if top in AC_GROUND else MODEL_NODES.get(top)
                    if node is None:
                        raise BenchError(f"net {top} of the top level has no model node")
                else:
                    spice_name = f"x1.{item['name']}.{net}"
                    node = GROUND if net in AC_GROUND_INSIDE else f"{block}.{net}"
                nets[(block, net)] = {"spice": spice_name, "node": node}
    return nets


def whole_circuit(folder, header, netlist, design, nets, controls):
    """Operating point and .noise of the whole circuit with the static controls given."""
    voltages = sorted({entry["spice"] for entry in nets.values()} | {"x1.vgate", "x1.vcas", "rfout", "rfin"})
    lines = ["Bacwin model bench: the whole circuit", f".include {header}", f".include {netlist}",
             design.inductor_text, design.top_deck_text(),
             f".include {os.path.abspath('benches/fixture.spice')}",
             f".include {os.path.abspath(controls)}",
             "X1 rfin rfout ibias bias_on fast_charge clamp_n step_on vdd vss bacwin", ".control", "op"]
    names = {}
    for index, net in enumerate(voltages):
        if net == "0":
            continue
        names[net] = f"v_{index}"
        lines += [f"let v_{index} = v({net})", f'echo "v_{index} = $&v_{index}"']
    lines += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
              f"noise v(rfout) VEMF lin {FREQUENCIES[2]} {FREQUENCIES[0]} {FREQUENCIES[1]}",
              "setplot noise1",
              "* the source resistor is noiseless; its 290 K noise is added here",
              "let nf_db = 10*log10(1 + inoise_spectrum^2/(4*1.380649e-23*290*50))",
              "wrdata circuit_nf.txt nf_db", ".endc", ".end"]
    path = os.path.join(folder, "circuit_nf.txt")
    if os.path.exists(path):
        os.remove(path)
    log = ngspice(folder, "circuit", "\n".join(lines) + "\n")
    found = printed(log, list(names.values()), "circuit.log")
    dc = {net: found[name] for net, name in names.items()}
    dc["0"] = 0.0
    return dc, table(path, ["nf_db"])


def canonical(element, voltages):
    """An nfet's drain is its higher terminal and a pfet's its lower, so that fingers drawn
    either way round are one group."""
    drain, gate, source, body = element["nets"][:4]
    parameters = dict(element["parameters"])
    swap = voltages[drain] < voltages[source]
    if "pfet" in element["model"]:
        swap = not swap
    if swap:
        drain, source = source, drain
        for first, second in (("ad", "as"), ("pd", "ps")):
            parameters[first], parameters[second] = element["parameters"].get(second, "0"), element["parameters"].get(first, "0")
    return [drain, gate, source, body], parameters


def collect(design, nets, dc):
    """Devices, passive blocks and wiring capacitors of the core and the follower, grouped."""
    devices, blocks, capacitors = {}, {}, []
    for item in design.instances:
        if item["model"] not in ("bacwin_core", "bacwin_follower"):
            continue
        block = "core" if item["model"] == "bacwin_core" else "follower"
        for line in design.cells[item["model"]].lines:
            element = spice.instance(line)
            kind = element["name"][0]
            if kind == "c":
                first, second = (nets[(block, net)]["node"] for net in element["nets"][:2])
                if first != second:
                    capacitors.append((sorted([first, second]), spice.value(element["model"])))
                continue
            if kind != "x":
                raise BenchError(f"{block}: element {element['name']} is of no kind the model knows")
            voltages = {net: dc[nets[(block, net)]["spice"]] for net in element["nets"]}
            if "fet_01v8" in element["model"]:
                terminals, parameters = canonical(element, voltages)
                nodes = [nets[(block, net)]["node"] for net in terminals]
                geometry = tuple(sorted((key, parameters[key]) for key in parameters if key in ("w", "l", "nf", "ad", "as", "pd", "ps")))
                key = (element["model"], tuple(nodes), geometry)
                entry = devices.setdefault(key, {"model": element["model"], "nodes": nodes, "count": 0,
                                                 "parameters": parameters, "bias": [voltages[net] for net in terminals],
                                                 "block": block})
                entry["count"] += 1
            else:
                nodes = [nets[(block, net)]["node"] for net in element["nets"]]
                key = (element["model"], tuple(nodes), tuple(sorted(element["parameters"].items())))
                entry = blocks.setdefault(key, {"model": element["model"], "nodes": nodes, "count": 0,
                                                "parameters": element["parameters"],
                                                "bias": [voltages[net] for net in element["nets"]]})
                entry["count"] += 1
    return list(devices.values()), list(blocks.values()), capacitors


def name_devices(devices):
    """m1 is the device on the M1 gate net; the others are named by block and order."""
    m1 = [device for device in devices if device["nodes"][1] == "vgate" and device["nodes"][2] == "src"]
    if len(m1) != 1:
        raise BenchError(f"{len(m1)} device groups on the M1 gate, expected 1")
    counters = {}
    for device in devices:
        if device is m1[0]:
            device["name"] = "m1"
        else:
            counters[device["block"]] = counters.get(device["block"], 0) + 1
            device["name"] = f"{device['block']}_m{counters[device['block']]}"


def device_deck(header, netlist, design, devices, blocks, extras, dc):
    """Single devices at their bias in the whole circuit, and the passive blocks alone, as two
    decks. Each .noise analysis takes every device of its deck, so the blocks, the ESD pair's
    hundreds of fingers among them, stay out of the devices' deck."""
    lines = ["Bacwin model bench: single devices", f".include {header}", f".include {netlist}"]
    control = ["op"]
    noise_runs = []
    for device in devices:
        name = device["name"]
        geometry = " ".join(f"{key}={value}" for key, value in device["parameters"].items() if key != "mult")
        drain, gate, source, body = device["bias"]
        lines += [f"V{name}_d {name}_d 0 {drain}", f"V{name}_g {name}_g 0 dc {gate} ac 1",
                  f"V{name}_s {name}_s 0 {source}", f"V{name}_b {name}_b 0 {body}",
                  f"X{name} {name}_d {name}_g {name}_s {name}_b {device['model']} {geometry}",
                  f"H{name}_id {name}_id 0 V{name}_d 1", f"H{name}_ig {name}_ig 0 V{name}_g 1",
                  # gd0: the same device with its drain at its source
                  f"V{name}_g0 {name}_g0 0 {gate}", f"V{name}_s0 {name}_s0 0 {source}",
                  f"V{name}_b0 {name}_b0 0 {body}",
                  f"X{name}_zero {name}_s0 {name}_g0 {name}_s0 {name}_b0 {device['model']} {geometry}"]
        instance = f"@m.x{name}.m{device['model']}"
        for quantity in DEVICE_QUANTITIES:
            control += [f"let {name}_{quantity} = {instance}[{quantity}]", f'echo "{name}.{quantity} = $&{name}_{quantity}"']
        control += [f"let {name}_gd0 = @m.x{name}_zero.m{device['model']}[gds]", f'echo "{name}.gd0 = $&{name}_gd0"']
        noise_runs.append(name)

    # each passive block driven from one side at a time, at its own bias
    block_lines = ["Bacwin model bench: passive blocks", f".include {header}", f".include {netlist}"]
    block_control = []
    currents = []
    for index, block in enumerate(blocks + extras):
        block["index"] = index
        ports = [position for position, node in enumerate(block["nodes"]) if node != GROUND]
        block["ports"] = ports
        terms = " ".join(f"{key}={value}" for key, value in block["parameters"].items())
        for driven in ports:
            nets = []
            for position, voltage in enumerate(block["bias"]):
                net = f"b{index}_{driven}_{position}"
                excitation = " ac 1" if position == driven else ""
                block_lines.append(f"Vb{index}_{driven}_{position} {net} 0 dc {voltage}{excitation}")
                nets.append(net)
            block_lines.append(f"Xb{index}_{driven} {' '.join(nets)} {block['model']} {terms}")
            for position in ports:
                currents.append((f"b{index}_{driven}_{position}", f"i(vb{index}_{driven}_{position})"))
    block_control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9",
                      f"ac lin {FREQUENCIES[2]} {FREQUENCIES[0]} {FREQUENCIES[1]}"]
    vectors = []
    for label, current in currents:
        block_control += [f"let {label}_re = -real({current})", f"let {label}_im = -imag({current})"]
        vectors += [f"{label}_re", f"{label}_im"]
    block_control.append(f"wrdata blocks.txt {' '.join(vectors)}")
    control += ["set wr_singlescale", "set wr_vecnames", "option numdgt=9"]
    plot = 2
    for name in noise_runs:
        for kind, node in (("sid", f"{name}_id"), ("sig", f"{name}_ig")):
            control += [f"noise v({node}) V{name}_g lin {FREQUENCIES[2]} {FREQUENCIES[0]} {FREQUENCIES[1]}",
                        f"setplot noise{2 * plot - 3}", f"let {name}_{kind} = onoise_spectrum^2",
                        f"wrdata noise_{name}_{kind}.txt {name}_{kind}"]
            plot += 1
    decks = ["\n".join(body + [".control"] + commands + [".endc", ".end"]) + "\n"
             for body, commands in ((lines, control), (block_lines, block_control))]
    return decks[0], decks[1], vectors


def extra_blocks(design, dc):
    """Top-level parts outside the core and the follower: the ESD pair and any kit device of
    the top level, each simulated alone at its bias."""
    extras = []
    for item in design.instances:
        if item["model"] in ("bacwin_core", "bacwin_follower", "bacwin_bias", "bacwin_inductor"):
            continue
        if item["model"] in ("bacwin_esd", "bacwin_decap") or item["model"].startswith("sky130_fd_pr__"):
            nodes, bias = [], []
            for net in item["nets"]:
                nodes.append(GROUND if net in AC_GROUND else MODEL_NODES[net])
                bias.append(dc[SPICE_NETS.get(net, f"x1.{net}")])
            extras.append({"model": item["model"], "nodes": nodes, "count": 1, "bias": bias,
                           "parameters": {key: value for key, value in item["parameters"].items()},
                           "name": item["name"][1:]})
        else:
            raise BenchError(f"cells/bacwin.spice: instance {item['name']} of {item['model']} is unknown to the model")
    return extras


FIXTURE_ELEMENTS = {"cpad": "capacitor", "rmix": "resistor", "cmix": "capacitor", "lbond": "wire", "rbond": "resistor",
                    "lground": "wire"}


def fixture_parameters(lines):
    """The defaults of the fixture's .param lines, as text."""
    found = {}
    for line in lines:
        words = re.sub(r"\s*=\s*", "=", line).split()
        if words[0].lower() == ".param":
            found.update(spice.parameters_of(words[1:]))
    return found


def fixture_elements(lines):
    """The bench's pad capacitor, mixer load, the bond wire that feeds VDD and the package
    ground that returns VSS (benches/fixture.spice, as logical lines). The ideal supply is AC
    ground. A value in braces is the default of its .param."""
    parameters = fixture_parameters(lines)
    found = []
    for line in lines:
        words = line.split()
        name = words[0].lower()
        if name not in FIXTURE_ELEMENTS:
            continue
        if len(words) < 4:
            raise BenchError(f"benches/fixture.spice: {words[0]} has no value")
        nodes = [GROUND if word.lower() in ("0", "vdd_source") else MODEL_NODES[word.lower()] for word in words[1:3]]
        text = words[3]
        named = re.fullmatch(r"\{(\w+)\}", text)
        if named:
            if named.group(1).lower() not in parameters:
                raise BenchError(f"benches/fixture.spice: {words[0]} takes {text}, which no .param gives")
            text = parameters[named.group(1).lower()]
        try:
            value = spice.value(text)
        except ModelError as error:
            raise BenchError(f"benches/fixture.spice: {words[0]}: {error}")
        if value < 0:
            raise BenchError(f"benches/fixture.spice: {words[0]} is negative")
        found.append({"kind": FIXTURE_ELEMENTS[name], "name": name, "nodes": nodes, "value": value})
    if sorted(element["name"] for element in found) != sorted(FIXTURE_ELEMENTS):
        raise BenchError(f"benches/fixture.spice: {', '.join(name.upper() for name in FIXTURE_ELEMENTS)} not all found")
    return found


def inductor_elements(design):
    found = []
    for item in design.instances:
        if item["model"] != "bacwin_inductor":
            continue
        reference = item["parameters"].get("l", "")
        named = re.fullmatch(r"\{(\w+)\}", reference)
        if not named:
            raise BenchError(f"{item['name']}: inductance {reference!r} is not one of the .subckt's parameters")
        nodes = [GROUND if net in AC_GROUND else MODEL_NODES[net] for net in item["nets"]]
        found.append({"kind": "inductor", "name": named.group(1), "nodes": nodes,
                      "value": design.top_parameter(named.group(1))})
    return found


def held_at_rails(dc, nets, mode):
    """Every net taken as rail-held sits at VDD or VSS, and STEP_ON at the rail of its mode,
    in the whole circuit's operating point."""
    def voltage(net):
        if net not in dc:
            raise BenchError(f"the operating point has no {net}")
        return dc[net]

    rails = {rail: voltage(rail) for rail in ("vdd", "vss")}
    for (_, net), entry in sorted(nets.items()):
        if net not in AC_GROUND_INSIDE:
            continue
        level = voltage(entry["spice"])
        if min(abs(level - rail) for rail in rails.values()) > RAIL_TOLERANCE_V:
            raise BenchError(f"{entry['spice']} is taken as AC ground but sits at {level:.3f} V, at neither rail")
    rail = MODES[mode]["step_on"]
    level = voltage("step_on")
    if abs(level - rails[rail]) > RAIL_TOLERANCE_V:
        raise BenchError(f"the {mode}-gain mode needs STEP_ON at {rail.upper()}, but it sits at {level:.3f} V")


def noisy(values, name):
    return abs(values[f"{name}.id"]) >= NOISE_THRESHOLD_A or values[f"{name}.gds"] >= NOISE_THRESHOLD_S


def model_inputs_of(mode, folder, header, netlist, design, nets, corner, temperature):
    """The whole circuit, its single devices and its blocks in one gain mode, written as the
    model's inputs in folder/model. Gives that folder, the circuit's noise figure and notes."""
    os.makedirs(folder, exist_ok=True)
    dc, circuit_nf = whole_circuit(folder, header, netlist, design, nets, MODES[mode]["controls"])
    held_at_rails(dc, nets, mode)
    devices, blocks, capacitors = collect(design, nets, dc)
    name_devices(devices)
    extras = extra_blocks(design, dc)

    deck, block_deck, vectors = device_deck(header, netlist, design, devices, blocks, extras, dc)
    for stale in [name for name in os.listdir(folder) if name.startswith(("noise_", "blocks"))]:
        os.remove(os.path.join(folder, stale))
    log = ngspice(folder, "devices", deck)
    ngspice(folder, "blocks", block_deck)
    quantities = [f"{device['name']}.{quantity}" for device in devices for quantity in DEVICE_QUANTITIES + ["gd0"]]
    values = printed(log, quantities, "devices.log")
    currents = table(os.path.join(folder, "blocks.txt"), vectors)
    frequency = currents[:, 0]
    if not np.allclose(frequency, circuit_nf[:, 0]):
        raise BenchError("the circuit's and the blocks' frequencies differ")

    # model inputs
    operating_point = {"temperature_c": temperature}
    elements = []
    spectra = {"frequency": frequency}
    notes = []
    for device in devices:
        name = device["name"]
        operating_point[f"{name}.count"] = device["count"]
        for quantity in DEVICE_QUANTITIES + ["gd0"]:
            operating_point[f"{name}.{quantity}"] = values[f"{name}.{quantity}"]
        elements.append({"kind": "device", "name": name, "nodes": device["nodes"]})
        if noisy(values, name):
            for kind in ("sid", "sig"):
                data = table(os.path.join(folder, f"noise_{name}_{kind}.txt"), [f"{name}_{kind}"])
                spectra[f"{name}.{kind}"] = data[:, 1]
    for block in blocks + extras:
        index, ports = block["index"], block["ports"]
        name = block.get("name", f"block{index}")
        block["name"] = name
        columns = {label: position for position, label in enumerate(vectors)}
        for row_position, row in enumerate(ports):
            for column_position, driven in enumerate(ports):
                label = f"b{index}_{driven}_{row}"
                for part, offset in (("re", 0), ("im", 1)):
                    spectra[f"{name}.y{row_position + 1}{column_position + 1}_{part}"] = (
                        block["count"] * currents[:, 1 + columns[f"{label}_{part}"]])
        elements.append({"kind": "block", "name": name, "nodes": [block["nodes"][port] for port in ports]})
    for index, (nodes, capacitance) in enumerate(capacitors):
        elements.append({"kind": "capacitor", "name": f"wire{index}", "nodes": nodes, "value": capacitance})
    elements += fixture_elements(design.fixture) + inductor_elements(design)

    title = f"Bacwin noise model inputs at {corner or 'the corner'} in the {mode}-gain mode, written by model/bench.py"
    model_folder = os.path.join(folder, "model")
    os.makedirs(model_folder, exist_ok=True)
    model_inputs.write_operating_point(os.path.join(model_folder, "operating_point.txt"), operating_point, title)
    model_inputs.write_elements(os.path.join(model_folder, "elements.txt"), elements, title)
    model_inputs.write_spectra(os.path.join(model_folder, "spectra.txt"), spectra, title)

    if "m1.sig" not in spectra or not np.any(spectra["m1.sig"] > 0):
        notes.append("M1's own .noise gives no gate noise, so the model uses its drain noise alone")
    else:
        notes.append("the kit's BSIM4 (tnoimod = 1) has no induced gate noise, so the model takes the gate "
                     "noise that M1's own .noise gives (its body resistance through Cgb), uncorrelated with "
                     "its drain noise")
    return model_folder, circuit_nf, notes


def main(argv):
    for variable in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP"):
        if not os.environ.get(variable):
            raise BenchError(f"{variable} is not set")
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    netlist = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    folder = os.path.abspath(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    temperature = float(os.environ["SIGNOFF_TEMP"])
    os.makedirs(folder, exist_ok=True)

    # One gain mode a run, so that signoff runs the two side by side and a fault aimed at
    # the high-gain row does not pay for the low-gain mode.
    mode = argv[0] if argv else "high"
    if len(argv) > 1 or mode not in MODES:
        raise BenchError(f"the bench takes one gain mode, {' or '.join(MODES)}, not {' '.join(argv)}")
    design = Design(os.getcwd(), netlist)
    nets = net_names(design)
    model_folder, circuit_nf, notes = model_inputs_of(mode, os.path.join(folder, MODES[mode]["folder"]), header,
                                                      netlist, design, nets, corner, temperature)
    model = Model(model_inputs.Inputs(model_folder))
    if mode == "low":
        return run_low(model, circuit_nf, folder, notes)
    return run_model(model, circuit_nf, folder, design, notes)


def mode_curves(model, circuit_nf):
    """The model's and .noise's noise figure of the macro, and the noise parameters of the
    amplifier behind the input network, against frequency."""
    frequency = model.inputs.frequency
    if circuit_nf.shape != (len(frequency), 2) or not np.allclose(circuit_nf[:, 0], frequency):
        raise BenchError("the circuit's noise figure is not on the model's frequencies")
    amplifier = model.amplifier()
    zin = amplifier.z[:, 0, 0]
    return {"frequency": frequency, "nf_model": 10 * np.log10(noise_factor(model.macro())),
            "nf_spice": circuit_nf[:, 1], "fmin": 10 * np.log10(np.real(amplifier.nfmin)), "rn": amplifier.rn,
            "yopt": amplifier.y_opt, "fmatch_ideal": 10 * np.log10(np.real(amplifier.nf(np.conj(zin))))}


def mode_figures(curves, suffix=""):
    """The figures that each gain mode prints, at 4 GHz and over the band. The suffix follows
    the first word of each name (nf_low_model_db)."""
    arrays = {}
    for key in ("frequency", "nf_model", "nf_spice", "fmin", "rn", "yopt"):
        if key not in curves:
            raise BenchError(f"no {key} curve")
        arrays[key] = np.asarray(curves[key])
        if arrays[key].shape != np.shape(curves["frequency"]) or not np.all(np.isfinite(arrays[key])):
            raise BenchError(f"{key} is not a finite curve on the model's frequencies")
    frequency = arrays["frequency"]
    index = nearest(frequency, 4e9)
    nf_model, nf_spice, yopt = arrays["nf_model"], arrays["nf_spice"], arrays["yopt"]
    difference = nf_model - nf_spice
    return {
        f"nf{suffix}_model_db": nf_model[index], f"nf{suffix}_spice_db": nf_spice[index],
        f"nf{suffix}_model_minus_spice_db": difference[index],
        f"nf{suffix}_model_max_db": nf_model.max(), f"nf{suffix}_spice_max_db": nf_spice.max(),
        f"nf{suffix}_model_minus_spice_max_db": float(np.max(np.abs(difference))),
        f"fmin{suffix}_4ghz_db": arrays["fmin"][index], f"rn{suffix}_4ghz_ohm": arrays["rn"][index],
        f"gopt{suffix}_4ghz_ms": 1e3 * yopt[index].real, f"bopt{suffix}_4ghz_ms": 1e3 * yopt[index].imag,
    }


def write_curves(path, curves, title):
    frequency, yopt = curves["frequency"], curves["yopt"]
    with open(path, "w") as handle:
        handle.write(f"{title}\n")
        handle.write("frequency_ghz nf_model_db nf_spice_db fmin_db rn_ohm gopt_ms bopt_ms fmatch_ideal_db\n")
        for row in range(len(frequency)):
            handle.write(f"{frequency[row] / 1e9:.3f} {curves['nf_model'][row]:.4f} {curves['nf_spice'][row]:.4f} "
                         f"{curves['fmin'][row]:.4f} {curves['rn'][row]:.4f} {1e3 * yopt[row].real:.4f} "
                         f"{1e3 * yopt[row].imag:.4f} {curves['fmatch_ideal'][row]:.4f}\n")


def run_low(model, circuit_nf, folder, notes):
    low = mode_curves(model, circuit_nf)
    for note in notes:
        print(f"note: {note}")
    for name, value in mode_figures(low, MODES["low"]["suffix"]).items():
        print(f"{name} = {value:.6g}")
    write_curves(os.path.join(folder, "model_frequency_low.txt"), low,
                 "# written by model/bench.py: model and .noise against frequency in the low-gain mode")
    return 0


def run_model(model, circuit_nf, folder, design, notes):
    high = mode_curves(model, circuit_nf)
    frequency = model.inputs.frequency
    index = nearest(frequency, 4e9)

    # closed forms and the chi sweep, in the high-gain mode
    coefficients = model.m1_coefficients()
    ls = design.top_parameter("ls")
    # The ground bond carries the input current alone, so the degeneration is Ls, as in
    # the model's chi sweep.
    xs = coefficients["omega"] * ls
    fmin_paper, rn_paper, yopt_paper = paper.closed_form(
        coefficients["gm"], coefficients["gd0"], coefficients["cgs"], coefficients["omega"], xs,
        coefficients["gamma"], max(coefficients["delta"], 1e-12), 0)

    fmatch_paper = paper.f_match(coefficients["gm"], coefficients["gd0"], coefficients["cgs"], coefficients["omega"],
                                 xs, coefficients["gamma"], max(coefficients["delta"], 1e-12), 0)

    rows = model.chi_sweep()
    best = least(rows, "fmatch_db")
    # the least F_match must lie inside the sweep, not at either end of it
    bracketed = 1 if 0 < rows.index(best) < len(rows) - 1 else 0
    # At low chi the placed input misses the match, and the placement can land on either of
    # two families of Lg and Lsh with nearly the same S11, so the least is also taken over
    # the points that hold the sweep's S11 bound.
    matched = [row for row in rows if row["s11_max_db"] <= S11_BOUND_DB]
    best_matched = least(matched, "fmatch_db") if matched else None
    chi_chosen = paper.chi(ls, coefficients["cgs"])

    for note in notes:
        print(f"note: {note}")
    figures = mode_figures(high)
    figures.update({
        "fmatch_ideal_4ghz_db": high["fmatch_ideal"][index],
        "m1_gm_ms": 1e3 * coefficients["gm"], "m1_gd0_ms": 1e3 * coefficients["gd0"],
        "m1_cgs_ff": 1e15 * coefficients["cgs"], "m1_cgd_ff": 1e15 * coefficients["cgd"],
        "m1_ft_ghz": coefficients["omega_t"] / (2 * math.pi * 1e9),
        "m1_gamma": coefficients["gamma"], "m1_delta": coefficients["delta"],
        "m1_fmin_paper_db": 10 * math.log10(fmin_paper), "m1_fmatch_paper_db": 10 * math.log10(fmatch_paper),
        "chi_model_opt": best["chi"], "ls_model_opt_nh": 1e9 * best["ls"],
        "fmatch_model_opt_db": best["fmatch_db"], "chi_model_bracketed": bracketed,

        "chi_chosen": chi_chosen, "ls_chosen_nh": 1e9 * ls,
    })
    if best_matched:
        figures["chi_model_opt_matched"] = best_matched["chi"]
        figures["ls_model_opt_matched_nh"] = 1e9 * best_matched["ls"]
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    # curves for the datasheet
    title = "# written by model/bench.py"
    write_curves(os.path.join(folder, "model_frequency.txt"), high, f"{title}: model and .noise against frequency")
    edges = [nearest(frequency, value) for value in (3.2e9, 4e9, 4.8e9)]
    with open(os.path.join(folder, "model_chi.txt"), "w") as handle:
        handle.write(f"{title}: F_match against chi, input network placed for power match at each chi\n")
        handle.write("chi ls_nh lg_nh lsh_nh s11_max_db fmatch_db nf_3g2_db nf_4g0_db nf_4g8_db\n")
        for row in rows:
            nf = model.noise_figure_db({"ls": row["ls"], "lg": row["lg"], "lsh": row["lsh"]})
            handle.write(f"{row['chi']:.5f} {1e9 * row['ls']:.3f} {1e9 * row['lg']:.3f} {1e9 * row['lsh']:.3f} "
                         f"{row['s11_max_db']:.3f} {row['fmatch_db']:.4f} "
                         + " ".join(f"{nf[edge]:.4f}" for edge in edges) + "\n")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except (BenchError, ModelError, OSError, KeyError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
