"""The Bacwin noise model: the circuit as built, from operating points and single-device
noise, its noise figure, the noise parameters of the amplifier behind the input network,
and the chi sweep with the input network placed for power match at each chi."""
import numpy as np
import skrf as rf

from sizing.chi_sweep import LS_NH, tune

from . import paper
from .circuit import GROUND, ModelError, Netlist, inductor_impedance, input_impedance, noise_factor

SOURCE_OHM = 50.0
LS_SWEEP_H = [ls * 1e-9 for ls in LS_NH]
PAD_NODE, GATE_SIDE_NODE, OUTPUT_NODE = "rfin", "in", "rfout"


def capacitance_matrix(device):
    """4x4 capacitance matrix (d, g, s, b) of a device: BSIM4's intrinsic terms with the
    overlaps and the junctions stamped on."""
    order = "dgsb"
    matrix = np.array([[device[f"c{row}{column}"] for column in order] for row in order])
    for (first, second), value in (("gs", device["cgso"]), ("gd", device["cgdo"]), ("gb", device["cgbo"]),
                                   ("bd", device["capbd"]), ("bs", device["capbs"])):
        i, j = order.index(first), order.index(second)
        matrix[i, i] += value
        matrix[j, j] += value
        matrix[i, j] -= value
        matrix[j, i] -= value
    return matrix


def conductance_matrix(device):
    gm, gds, gmbs = device["gm"], device["gds"], device["gmbs"]
    matrix = np.zeros((4, 4))
    matrix[0] = [gds, gm, -(gm + gds + gmbs), gmbs]
    matrix[2] = -matrix[0]
    return matrix


class Model:
    def __init__(self, inputs):
        self.inputs = inputs
        self.frequency = rf.Frequency.from_f(inputs.frequency, unit="Hz")
        self.omega = 2 * np.pi * inputs.frequency
        self.temperature = inputs.temperature
        self.inductors = {element["name"]: element for element in inputs.elements if element["kind"] == "inductor"}
        for name in ("lg", "ls", "lsh"):
            if name not in self.inductors:
                raise ModelError(f"elements: no inductor {name}")
        self.devices = {element["name"]: element for element in inputs.elements if element["kind"] == "device"}
        if "m1" not in self.devices:
            raise ModelError("elements: no device m1")

    # circuit

    def netlist(self, values=None, without_pad=False):
        """The circuit with inductor values replaced where given; without the pad side of Lg
        (Lg, Lsh and everything on the pad) when asked."""
        values = values or {}
        netlist = Netlist(self.frequency, self.temperature)
        for element in self.inputs.elements:
            kind, name, nodes = element["kind"], element["name"], element["nodes"]
            if without_pad and (PAD_NODE in nodes or name in ("lg", "lsh")):
                continue
            if kind == "capacitor":
                netlist.capacitor(*nodes, element["value"])
            elif kind == "resistor":
                netlist.resistor(*nodes, element["value"])
            elif kind == "inductor":
                netlist.inductor(*nodes, values.get(name, element["value"]))
            elif kind == "wire":
                netlist.wire(*nodes, element["value"])
            elif kind == "block":
                netlist.admittance_block(nodes, self.inputs.block_admittance(name, len(nodes)))
            else:
                device = self.inputs.device(name)
                count = device["count"]
                drain = self.inputs.noise(name, "sid")
                gate = self.inputs.noise(name, "sig")
                netlist.device(nodes, count * conductance_matrix(device), count * capacitance_matrix(device),
                               None if drain is None else count * drain, None if gate is None else count * gate)
        return netlist

    def macro(self, values=None):
        return self.netlist(values).two_port(PAD_NODE, OUTPUT_NODE)

    def amplifier(self, values=None):
        """The amplifier behind the input network, from the Lg side of the DC block to the mixer."""
        return self.netlist(values, without_pad=True).two_port(GATE_SIDE_NODE, OUTPUT_NODE)

    def pad_admittance(self):
        """Everything on the pad node except Lg and Lsh, against ground. A block from the pad to
        another node (the ESD pair to VDD) counts with that node held at AC ground, which the
        decoupling makes true within about 1% in band; this only places Lg and Lsh."""
        total = np.zeros_like(self.omega, dtype=complex)
        for element in self.inputs.elements:
            nodes = element["nodes"]
            if PAD_NODE not in nodes or element["name"] in ("lg", "lsh"):
                continue
            other = [node for node in nodes if node != PAD_NODE]
            if element["kind"] == "capacitor" and other == [GROUND]:
                total += 1j * self.omega * element["value"]
            elif element["kind"] == "resistor" and other == [GROUND]:
                total += 1 / element["value"]
            elif element["kind"] == "block" and nodes == [PAD_NODE]:
                total += self.inputs.block_admittance(element["name"], 1)[:, 0, 0]
            elif element["kind"] == "block" and len(nodes) == 2 and nodes[0] == PAD_NODE:
                total += self.inputs.block_admittance(element["name"], 2)[:, 0, 0]
            else:
                raise ModelError(f"{element['name']}: only shunt elements may sit on the pad")
        return total

    # figures

    def noise_figure_db(self, values=None):
        return 10 * np.log10(noise_factor(self.macro(values)))

    def s11_db(self, core_impedance, lg, lsh):
        """S11 across the band for Lg and Lsh (broadcast over arrays of them)."""
        lg, lsh = np.asarray(lg)[..., None], np.asarray(lsh)[..., None]
        admittance = (self.pad_admittance() + 1 / inductor_impedance(lsh, self.omega)
                      + 1 / (inductor_impedance(lg, self.omega) + core_impedance))
        impedance = 1 / admittance
        return 20 * np.log10(np.abs((impedance - SOURCE_OHM) / (impedance + SOURCE_OHM)))

    def place_input(self, ls):
        """Lg and Lsh for the least worst in-band S11 with the core's own input impedance at
        this Ls, by the transistor sweep's own tuner."""
        core = input_impedance(self.amplifier({"ls": ls}))
        lg_nh, lsh_nh = tune(InputNetwork(self, core))
        lg, lsh = lg_nh * 1e-9, lsh_nh * 1e-9
        return lg, lsh, float(self.s11_db(core, lg, lsh).max())

    def m1_coefficients(self, frequency=4e9):
        """gm, gd0, Cgs, Cgd, omega_T and the noise coefficients of M1 in the paper's terms."""
        device = self.inputs.device("m1")
        count = device["count"]
        index = nearest(self.inputs.frequency, frequency)
        omega = self.omega[index]
        kt4 = 4 * paper.BOLTZMANN * self.temperature
        gm, gd0 = count * device["gm"], count * device["gd0"]
        cgs = count * (abs(device["cgs"]) + device["cgso"])
        cgd = count * (abs(device["cgd"]) + device["cgdo"])
        sid = self.inputs.noise("m1", "sid")
        sig = self.inputs.noise("m1", "sig")
        if sid is None:
            raise ModelError("no drain noise for m1")
        gamma = count * sid[index] / (kt4 * gd0)
        delta = 0.0 if sig is None else 5 * gd0 * count * sig[index] / (kt4 * omega ** 2 * cgs ** 2)
        return {"gm": gm, "gd0": gd0, "alpha": gm / gd0, "cgs": cgs, "cgd": cgd, "omega_t": gm / cgs,
                "gamma": gamma, "delta": delta, "omega": omega}

    def chi_sweep(self, band=(3.2e9, 4.8e9)):
        """F_match, the worst in-band noise figure with the input network placed for power match,
        at each Ls of the sweep."""
        cgs = self.m1_coefficients()["cgs"]
        rows = []
        for ls in LS_SWEEP_H:
            lg, lsh, s11 = self.place_input(ls)
            nf = self.noise_figure_db({"ls": ls, "lg": lg, "lsh": lsh})
            rows.append({"chi": paper.chi(ls, cgs), "ls": ls, "lg": lg, "lsh": lsh,
                         "fmatch_db": worst_in_band(self.inputs.frequency, nf, band), "s11_max_db": s11})
        return rows


class InputNetwork:
    """The model's input network in the form that sizing/chi_sweep.py tunes, inductors in nH."""

    def __init__(self, model, core_impedance):
        self.model = model
        self.core = core_impedance

    def s11_db(self, lg_nh, lsh_nh):
        return self.model.s11_db(self.core, np.asarray(lg_nh) * 1e-9, np.asarray(lsh_nh) * 1e-9)


def worst_in_band(frequencies, values, band=(3.2e9, 4.8e9)):
    """The greatest value from band[0] to band[1]."""
    frequencies = np.asarray(frequencies)
    inside = (frequencies >= band[0] * (1 - 1e-9)) & (frequencies <= band[1] * (1 + 1e-9))
    if not np.any(inside):
        raise ModelError("no frequency in the band")
    return float(np.max(np.asarray(values)[inside]))


def nearest(frequencies, frequency):
    index = int(np.argmin(np.abs(np.asarray(frequencies) - frequency)))
    if abs(frequencies[index] - frequency) > 1e-6 * frequency:
        raise ModelError(f"no model frequency at {frequency:g} Hz")
    return index


def least(rows, key):
    """The row with the least value of key; the first of equal ones."""
    if not rows:
        raise ModelError("nothing to pick from")
    best = rows[0]
    for row in rows[1:]:
        if row[key] < best[key]:
            best = row
    return best
