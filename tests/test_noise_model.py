import os
import shutil
import sys
import tempfile
import unittest

import numpy as np
import skrf as rf

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from model import paper, spice  # noqa: E402
from model.bacwin import InputNetwork, Model, least, worst_in_band  # noqa: E402
from model.bench import BenchError, fixture_elements, held_at_rails, main, mode_curves, mode_figures, net_names, noisy  # noqa: E402
from model.circuit import BOLTZMANN, ModelError, Netlist, inductor_impedance, noise_factor  # noqa: E402
from model.inputs import Inputs  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
FREQUENCY = rf.Frequency(3.2, 4.8, 3, "GHz")


def db(factor):
    return 10 * np.log10(factor)


def device_matrices(gm, gds, cgs):
    """Conductance and capacitance matrices (d, g, s, b) of a device with Cgs alone."""
    conductance = np.zeros((4, 4))
    conductance[0] = [gds, gm, -(gm + gds), 0]
    conductance[2] = -conductance[0]
    capacitance = np.zeros((4, 4))
    capacitance[1, 1] = capacitance[2, 2] = cgs
    capacitance[1, 2] = capacitance[2, 1] = -cgs
    return conductance, capacitance


def valid_case_without(folder, name, prefix):
    """The valid model case copied into folder, with the lines of file name that start with
    prefix left out."""
    for other in ("elements.txt", "operating_point.txt", "spectra.txt"):
        if other != name:
            shutil.copy(os.path.join(CASES, "valid", other), folder)
    with open(os.path.join(CASES, "valid", name)) as source:
        lines = [line for line in source if not line.startswith(prefix)]
    with open(os.path.join(folder, name), "w") as handle:
        handle.writelines(lines)


class KnownAnswers(unittest.TestCase):
    def test_noiseless_two_port_is_0_db(self):
        netlist = Netlist(FREQUENCY, 290.0)
        netlist.capacitor("a", "b", 1e-12)
        netlist.capacitor("b", "0", 0.3e-12)
        np.testing.assert_allclose(db(noise_factor(netlist.two_port("a", "b"))), 0.0, atol=1e-9)

    def test_series_resistor(self):
        for resistance in (25.0, 100.0):
            netlist = Netlist(FREQUENCY, 290.0)
            netlist.resistor("a", "b", resistance)
            np.testing.assert_allclose(noise_factor(netlist.two_port("a", "b")), 1 + resistance / 50.0, rtol=1e-6)

    def test_wire_is_lossless_and_noiseless(self):
        # 1 nH in series between two ports: |S21| from the reactance alone, and no noise
        netlist = Netlist(FREQUENCY, 290.0)
        netlist.wire("a", "b", 1e-9)
        network = netlist.two_port("a", "b")
        reactance = 2 * np.pi * FREQUENCY.f * 1e-9
        np.testing.assert_allclose(np.abs(network.s[:, 1, 0]), 100 / np.abs(100 + 1j * reactance), rtol=1e-9)
        np.testing.assert_allclose(db(noise_factor(network)), 0.0, atol=1e-9)

    def test_matched_attenuator(self):
        # 50 ohm T pad of loss L: F = L at 290 K, and 1 + (L - 1) T / 290 at another temperature
        for loss in (2.0, 4.0):
            k = np.sqrt(loss)
            series, shunt = 50.0 * (k - 1) / (k + 1), 50.0 * 2 * k / (loss - 1)
            for temperature in (290.0, 358.15):
                netlist = Netlist(FREQUENCY, temperature)
                netlist.resistor("a", "m", series)
                netlist.resistor("m", "0", shunt)
                netlist.resistor("m", "b", series)
                expected = 1 + (loss - 1) * temperature / 290.0
                np.testing.assert_allclose(noise_factor(netlist.two_port("a", "b")), expected, rtol=1e-6)

    def test_common_gate_stage(self):
        # common-gate lecture notes: F = 1 + gamma + 4 Rs/Rp with gm = 1/Rs
        for gamma, load in ((2 / 3, 1000.0), (2.0, 400.0)):
            gm = 1 / 50.0
            conductance, capacitance = device_matrices(gm, 1e-7, 0.0)
            psd = 4 * BOLTZMANN * 290.0 * gamma * gm * np.ones(3)
            netlist = Netlist(FREQUENCY, 290.0)
            netlist.device(["out", "0", "in", "0"], conductance, capacitance, psd, None)
            netlist.resistor("out", "0", load)
            np.testing.assert_allclose(noise_factor(netlist.two_port("in", "out")),
                                       1 + gamma + 4 * 50.0 / load, rtol=1e-4)


class GroundReturn(unittest.TestCase):
    omega = FREQUENCY.w

    @staticmethod
    def resistor_block(series, shunt):
        """Indefinite admittance of series between a and b and shunt from b to vss."""
        matrix = np.array([[1 / series, -1 / series, 0],
                           [-1 / series, 1 / series + 1 / shunt, -1 / shunt],
                           [0, -1 / shunt, 1 / shunt]])
        return np.repeat(matrix[None], len(FREQUENCY), axis=0)

    def test_shunt_returned_through_ground_inductor(self):
        # series R1, then R2 to vss and 0.5 nH to ground: F = 1 + (R1 + Re(1/(R2 + jwL))*(Rs + R1)^2)/Rs
        series, shunt, ground = 25.0, 50.0, 0.5e-9
        netlist = Netlist(FREQUENCY, 290.0)
        netlist.admittance_block(["a", "b", "vss"], self.resistor_block(series, shunt))
        netlist.wire("vss", "0", ground)
        expected = 1 + (series + np.real(1 / (shunt + 1j * self.omega * ground)) * (50 + series) ** 2) / 50
        np.testing.assert_allclose(noise_factor(netlist.two_port("a", "b")), expected, rtol=1e-6)

    def test_block_with_a_terminal_on_ground(self):
        # as above with 200 ohm more from b to a fourth terminal on ground
        series, shunt, ground, direct = 25.0, 50.0, 0.5e-9, 200.0
        matrix = np.zeros((4, 4))
        for first, second, resistance in ((0, 1, series), (1, 2, shunt), (1, 3, direct)):
            for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
                matrix[row, column] += sign / resistance
        netlist = Netlist(FREQUENCY, 290.0)
        netlist.admittance_block(["a", "b", "vss", "0"], np.repeat(matrix[None], len(FREQUENCY), axis=0))
        netlist.wire("vss", "0", ground)
        beside = 1 / (shunt + 1j * self.omega * ground) + 1 / direct
        expected = 1 + (series + np.real(beside) * (50 + series) ** 2) / 50
        np.testing.assert_allclose(noise_factor(netlist.two_port("a", "b")), expected, rtol=1e-6)

    def test_block_with_two_terminals_on_one_node(self):
        # both ends on b: only the 50 ohm to vss is left, behind 25 ohm and returned through 1 nH
        netlist = Netlist(FREQUENCY, 290.0)
        netlist.resistor("a", "b", 25.0)
        netlist.admittance_block(["b", "b", "vss"], self.resistor_block(100.0, 50.0))
        netlist.wire("vss", "0", 1e-9)
        expected = 1 + (25 + np.real(1 / (50 + 1j * self.omega * 1e-9)) * 75 ** 2) / 50
        np.testing.assert_allclose(noise_factor(netlist.two_port("a", "b")), expected, rtol=1e-6)

    def test_block_that_is_not_reciprocal_fails(self):
        admittance = self.resistor_block(25.0, 50.0)
        admittance[:, 0, 2] += 1e-3
        netlist = Netlist(FREQUENCY, 290.0)
        with self.assertRaisesRegex(ModelError, "not reciprocal"):
            netlist.admittance_block(["a", "b", "vss"], admittance)

    def test_input_network_shares_the_ground(self):
        # Lsh and the core's 30 ohm both return through 0.5 nH to ground
        core, ground, pad = 30.0, 0.5e-9, 80e-15
        netlist = Netlist(FREQUENCY, 290.0)
        netlist.capacitor("rfin", "0", pad)
        netlist.resistor("in", "vss", core)
        netlist.wire("vss", "0", ground)
        rest = netlist.network(["rfin", "in", "vss"])
        network = InputNetwork(rest.y, self.omega)
        for lg, lsh in ((2.8, 2.4), (1.5, 4.0)):
            z_lg, z_lsh = (inductor_impedance(value * 1e-9, self.omega) for value in (lg, lsh))
            beside = 1 / (1 / z_lsh + 1 / (z_lg + core)) + 1j * self.omega * ground
            impedance = 1 / (1j * self.omega * pad + 1 / beside)
            expected = 20 * np.log10(np.abs((impedance - 50) / (impedance + 50)))
            np.testing.assert_allclose(network.s11_db(lg, lsh), expected, atol=1e-9)

    def test_chi_leaves_out_the_ground(self):
        model = Model(Inputs(os.path.join(CASES, "valid")))
        self.assertAlmostEqual(model.l_ground, 0.1e-9, delta=1e-21)
        cgs = model.m1_coefficients()["cgs"]
        rows = model.chi_sweep()
        # Ls 0.025 nH is chi = (2 pi 4 GHz)^2 * 0.025 nH * Cgs, whatever the ground
        self.assertAlmostEqual(rows[0]["chi"], (2 * np.pi * 4e9) ** 2 * 0.025e-9 * cgs, delta=1e-9)

    def test_model_without_ground_wire_fails(self):
        folder = tempfile.mkdtemp()
        try:
            valid_case_without(folder, "elements.txt", "wire lground")
            with self.assertRaisesRegex(ModelError, "lground"):
                Model(Inputs(folder))
        finally:
            shutil.rmtree(folder)


class FixtureGround(unittest.TestCase):
    fixture = """* fixture
.param emf_ac=1 r_source=50
.param l_ground = {ground}
LBOND vdd_source vdd_wire 1n
RBOND vdd_wire vdd 0.1
LGROUND vss 0 {{l_ground}}
CPAD rfin 0 80f
RMIX rfout vss 2k
CMIX rfout vss 100f
"""

    def elements(self, text):
        return {element["name"]: element for element in fixture_elements(spice.logical_lines(text))}

    def test_ground_from_its_param(self):
        found = self.elements(self.fixture.format(ground="0.25n"))
        self.assertEqual(found["lground"]["kind"], "wire")
        self.assertEqual(found["lground"]["nodes"], ["vss", "0"])
        self.assertAlmostEqual(found["lground"]["value"], 0.25e-9, delta=1e-21)
        self.assertEqual(found["rmix"]["nodes"], ["rfout", "vss"])

    def test_missing_ground_param_fails(self):
        text = self.fixture.format(ground="0.1n").replace(".param l_ground = 0.1n\n", "")
        with self.assertRaisesRegex(BenchError, "l_ground"):
            self.elements(text)

    def test_garbled_or_negative_ground_fails(self):
        for value in ("0.1.n", "nH", "-0.1n"):
            with self.assertRaisesRegex(BenchError, "LGROUND"):
                self.elements(self.fixture.format(ground=value))

    def test_missing_ground_wire_fails(self):
        text = self.fixture.format(ground="0.1n").replace("LGROUND vss 0 {l_ground}\n", "")
        with self.assertRaisesRegex(BenchError, "LGROUND"):
            self.elements(text)


class PaperEquations(unittest.TestCase):
    gm, alpha, gamma, delta = 0.05, 0.8, 2.5, 5.0
    omega = 2 * np.pi * 4e9

    def stage(self, ratio, chi):
        cgs = self.gm / (self.omega / ratio)
        return self.gm / self.alpha, cgs, chi / (self.omega * cgs)

    def test_closed_forms_against_matrix(self):
        for c in (0.395j, 0.0):
            for chi in (0.0, 0.06, 0.3):
                gd0, cgs, xs = self.stage(0.1, chi)
                matrix = paper.correlation_matrix(self.gm, gd0, cgs, np.array([self.omega]), xs,
                                                  self.gamma, self.delta, c, 290.0, cascode=False)
                fmin, rn, yopt = paper.noise_parameters(matrix, 290.0)
                fmin_closed, rn_closed, yopt_closed = paper.closed_form(self.gm, gd0, cgs, self.omega, xs,
                                                                        self.gamma, self.delta, c)
                self.assertAlmostEqual(float(db(fmin[0])), float(db(fmin_closed)), delta=0.01)
                self.assertAlmostEqual(float(rn[0] / rn_closed), 1.0, delta=0.01)
                self.assertAlmostEqual(float(abs(yopt[0] / yopt_closed - 1)), 0.0, delta=0.01)

    def test_scikit_rf_reads_the_matrix_as_the_paper(self):
        gd0, cgs, xs = self.stage(0.1, 0.06)
        matrix = paper.correlation_matrix(self.gm, gd0, cgs, FREQUENCY.w, xs, self.gamma, self.delta, 0.395j, 290.0)
        network = rf.Network(frequency=FREQUENCY, s=np.zeros((3, 2, 2)), z0=50)
        network.noise = matrix
        network.noise_freq = FREQUENCY
        fmin, rn, yopt = paper.noise_parameters(matrix, 290.0)
        # scikit-rf's Boltzmann constant is the older CODATA value
        np.testing.assert_allclose(network.nfmin, fmin, rtol=1e-6)
        np.testing.assert_allclose(network.rn, rn, rtol=1e-6)
        np.testing.assert_allclose(network.y_opt, yopt, rtol=1e-6)

    def test_circuit_device_against_closed_forms(self):
        # the model's device with Ls, no correlation, typed-in coefficients
        for chi in (0.03, 0.3):
            gd0, cgs, xs = self.stage(0.05, chi)
            frequency = rf.Frequency.from_f([self.omega / (2 * np.pi)], unit="Hz")
            conductance, capacitance = device_matrices(self.gm, 1e-9, cgs)
            drain = paper.drain_noise_psd(290.0, self.gamma, gd0) * np.ones(1)
            gate = paper.gate_noise_psd(290.0, self.delta, self.omega, cgs, gd0) * np.ones(1)
            netlist = Netlist(frequency, 290.0)
            netlist.device(["d", "g", "s", "0"], conductance, capacitance, drain, gate)
            netlist.impedance("s", "0", 1j * xs, noise=None)
            netlist.impedance("d", "0", 50.0, noise=None)
            network = netlist.two_port("g", "d")
            fmin, rn, yopt = paper.closed_form(self.gm, gd0, cgs, self.omega, xs, self.gamma, self.delta, 0)
            self.assertAlmostEqual(float(db(network.nfmin[0])), float(db(fmin)), delta=0.01)
            for source in (yopt, 1 / 50.0, 0.02 - 0.01j):
                self.assertAlmostEqual(float(db(np.real(network.nf(1 / source))[0])),
                                       float(db(paper.noise_factor(fmin, rn, yopt, source))), delta=0.01)


class Picks(unittest.TestCase):
    def test_least_in_both_orders(self):
        low, high = {"chi": 0.06, "fmatch_db": 2.9}, {"chi": 0.03, "fmatch_db": 3.1}
        self.assertIs(least([low, high], "fmatch_db"), low)
        self.assertIs(least([high, low], "fmatch_db"), low)
        with self.assertRaises(ModelError):
            least([], "fmatch_db")

    def test_worst_in_band_in_both_orders(self):
        frequency = np.array([3.0e9, 3.2e9, 4.0e9, 4.8e9, 5.0e9])
        rising = np.array([9.0, 2.0, 2.5, 3.0, 9.0])
        self.assertEqual(worst_in_band(frequency, rising), 3.0)
        self.assertEqual(worst_in_band(frequency, rising[::-1]), 3.0)
        with self.assertRaises(ModelError):
            worst_in_band(np.array([1e9, 2e9]), np.array([1.0, 2.0]))


class InputFiles(unittest.TestCase):
    def test_valid_case_loads_and_is_noisy(self):
        model = Model(Inputs(os.path.join(CASES, "valid")))
        nf = model.noise_figure_db()
        self.assertTrue(np.all(np.isfinite(nf)))
        self.assertTrue(np.all(nf > 0.5) and np.all(nf < 10))
        coefficients = model.m1_coefficients()
        self.assertAlmostEqual(coefficients["cgs"], 1.633e-13 + 7.39e-14, delta=1e-18)

    def test_garbled_operating_point_fails(self):
        with self.assertRaisesRegex(ModelError, "operating_point.txt:4"):
            Inputs(os.path.join(CASES, "garbled_operating_point"))

    def test_missing_operating_point_fails(self):
        with self.assertRaisesRegex(ModelError, "operating_point.txt"):
            Inputs(os.path.join(CASES, "missing_operating_point"))

    def test_garbled_spectra_fails(self):
        with self.assertRaisesRegex(ModelError, "spectra.txt"):
            Inputs(os.path.join(CASES, "garbled_spectra"))

    def test_missing_device_parameter_fails(self):
        folder = tempfile.mkdtemp()
        try:
            valid_case_without(folder, "operating_point.txt", "m1.gd0")
            with self.assertRaisesRegex(ModelError, "gd0"):
                Inputs(folder)
        finally:
            shutil.rmtree(folder)


class PassSwitch(unittest.TestCase):
    def test_pass_switch_is_noisy_and_an_off_device_is_not(self):
        self.assertTrue(noisy({"p.id": 2e-18, "p.gds": 9.4e-3}, "p"))
        self.assertTrue(noisy({"m.id": -5.6e-3, "m.gds": 4.6e-3}, "m"))
        self.assertFalse(noisy({"off.id": 2e-12, "off.gds": 2.6e-12}, "off"))

    def test_pass_switch_noise_is_its_channel_resistance(self):
        # a switch at no current between a and b is 1/gds with 4kT gds: F = 1 + R/50
        for resistance in (25.0, 100.0):
            conductance = np.zeros((4, 4))
            conductance[0, 0] = conductance[2, 2] = 1 / resistance
            conductance[0, 2] = conductance[2, 0] = -1 / resistance
            psd = 4 * BOLTZMANN * 290.0 / resistance * np.ones(3)
            netlist = Netlist(FREQUENCY, 290.0)
            netlist.device(["b", "0", "a", "0"], conductance, np.zeros((4, 4)), psd, None)
            np.testing.assert_allclose(noise_factor(netlist.two_port("a", "b")), 1 + resistance / 50.0, rtol=1e-6)


class SteeringPair(unittest.TestCase):
    def test_partition_noise_of_a_common_gate_pair(self):
        # a and b share the source node, driven from 50 ohm (Gs), and a's drain is the output:
        # F = 1 + gamma ((Gs + gm_b)^2 / (gm_a Gs) + gm_b / Gs), which is 1 + 14 gamma for 10 and
        # 30 mS, and 1 + 2 gamma the other way round
        for gm_a, gm_b, excess in ((10e-3, 30e-3, 14.0), (30e-3, 10e-3, 2.0)):
            for gamma in (1.0, 2.0):
                netlist = Netlist(FREQUENCY, 290.0)
                for drain, gm in (("out", gm_a), ("0", gm_b)):
                    conductance, capacitance = device_matrices(gm, 1e-7, 0.0)
                    psd = 4 * BOLTZMANN * 290.0 * gamma * gm * np.ones(3)
                    netlist.device([drain, "0", "s", "0"], conductance, capacitance, psd, None)
                np.testing.assert_allclose(noise_factor(netlist.two_port("s", "out")), 1 + gamma * excess, rtol=1e-4)


class GainModes(unittest.TestCase):
    frequency = np.array([3.2e9, 4.0e9, 4.8e9])
    nf_model = np.array([3.0, 2.5, 3.2])
    nf_spice = np.array([2.7, 2.6, 3.4])

    def curves(self, order=slice(None), swapped=False):
        model, spice = (self.nf_spice, self.nf_model) if swapped else (self.nf_model, self.nf_spice)
        return {"frequency": self.frequency[order], "nf_model": model[order], "nf_spice": spice[order],
                "fmin": np.array([1.0, 1.2, 1.4])[order], "rn": np.array([40.0, 39.0, 38.0])[order],
                "yopt": np.array([3e-3 - 7e-3j, 3.4e-3 - 8.1e-3j, 4e-3 - 9e-3j])[order]}

    def test_low_gain_names_and_values(self):
        figures = mode_figures(self.curves(), "_low")
        self.assertAlmostEqual(figures["nf_low_model_minus_spice_db"], -0.1, delta=1e-12)
        self.assertAlmostEqual(figures["nf_low_model_db"], 2.5, delta=1e-12)
        self.assertAlmostEqual(figures["nf_low_spice_max_db"], 3.4, delta=1e-12)
        self.assertAlmostEqual(figures["nf_low_model_max_db"], 3.2, delta=1e-12)
        self.assertAlmostEqual(figures["rn_low_4ghz_ohm"], 39.0, delta=1e-12)
        self.assertAlmostEqual(figures["fmin_low_4ghz_db"], 1.2, delta=1e-12)
        self.assertAlmostEqual(figures["gopt_low_4ghz_ms"], 3.4, delta=1e-9)
        self.assertAlmostEqual(figures["bopt_low_4ghz_ms"], -8.1, delta=1e-9)
        self.assertEqual(sorted(mode_figures(self.curves())), sorted(name.replace("_low", "") for name in figures))

    def test_greatest_difference_in_both_orders(self):
        # +0.3 dB at 3.2 GHz outweighs -0.2 dB at 4.8 GHz, whichever way round
        for order in (slice(None), slice(None, None, -1)):
            for swapped in (False, True):
                figures = mode_figures(self.curves(order, swapped), "_low")
                self.assertAlmostEqual(figures["nf_low_model_minus_spice_max_db"], 0.3, delta=1e-12)
                self.assertAlmostEqual(figures["nf_low_model_minus_spice_db"], 0.1 if swapped else -0.1, delta=1e-12)
                self.assertAlmostEqual(figures["nf_low_model_max_db"], 3.4 if swapped else 3.2, delta=1e-12)
                self.assertAlmostEqual(figures["nf_low_spice_max_db"], 3.2 if swapped else 3.4, delta=1e-12)

    def test_garbled_or_missing_curve_fails(self):
        curves = self.curves()
        curves["nf_spice"] = np.array([2.7, np.nan, 3.4])
        with self.assertRaisesRegex(BenchError, "nf_spice"):
            mode_figures(curves, "_low")
        curves = self.curves()
        curves["rn"] = curves["rn"][:2]
        with self.assertRaisesRegex(BenchError, "rn"):
            mode_figures(curves, "_low")
        curves = self.curves()
        del curves["yopt"]
        with self.assertRaisesRegex(BenchError, "yopt"):
            mode_figures(curves, "_low")
        curves = self.curves()
        curves["frequency"] = np.array([3.2e9, 4.4e9, 4.8e9])
        with self.assertRaisesRegex(ModelError, "4e"):
            mode_figures(curves, "_low")

    def test_circuit_noise_off_the_model_frequencies_fails(self):
        model = Model(Inputs(os.path.join(CASES, "valid")))
        frequency = model.inputs.frequency
        circuit_nf = np.column_stack([frequency, np.linspace(2.0, 3.0, len(frequency))])
        np.testing.assert_array_equal(mode_curves(model, circuit_nf)["nf_spice"], circuit_nf[:, 1])
        for garbled in (circuit_nf[:-1], circuit_nf * [1.01, 1], circuit_nf[:, :1]):
            with self.assertRaisesRegex(BenchError, "not on the model's frequencies"):
                mode_curves(model, garbled)


class BenchModes(unittest.TestCase):
    def test_unknown_or_second_mode_fails(self):
        folder = tempfile.mkdtemp()
        settings = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "SIGNOFF_DIR": folder,
                    "SIGNOFF_TEMP": "27"}
        saved = {name: os.environ.get(name) for name in settings}
        os.environ.update(settings)
        try:
            for argv in (["medium"], ["high", "low"], ["HIGH"]):
                with self.assertRaises(BenchError):
                    main(argv)
        finally:
            for name, value in saved.items():
                if value is None:
                    os.environ.pop(name, None)
                else:
                    os.environ[name] = value
            shutil.rmtree(folder)


class StepNets(unittest.TestCase):
    core = """.subckt bacwin_core IN OUT VCAS STEP_ON VDD VSS
XSTN STEP_ON_B STEP_ON VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
XPK VKEEP STEP_ON VCAS VCAS sky130_fd_pr__pfet_01v8 w=48 l=0.15
XM2B OUT VKEEP IN VSS sky130_fd_pr__nfet_01v8 w=170 l=0.15
.ends bacwin_core
"""

    class Design:
        def __init__(self, text, top_line):
            self.cells = spice.subcircuits(text)
            self.instances = [spice.instance(top_line)]

    def nets(self, top_line="XCORE IN OUT VCAS STEP_ON VDD VSS bacwin_core"):
        return net_names(self.Design(self.core, top_line))

    def test_step_nets_map_to_ground_and_model_nodes(self):
        nets = self.nets()
        self.assertEqual(nets[("core", "step_on")], {"spice": "step_on", "node": "0"})
        self.assertEqual(nets[("core", "step_on_b")], {"spice": "x1.xcore.step_on_b", "node": "0"})
        self.assertEqual(nets[("core", "vkeep")], {"spice": "x1.xcore.vkeep", "node": "core.vkeep"})
        self.assertEqual(nets[("core", "vcas")]["node"], "vcas")

    def test_unknown_top_level_net_fails(self):
        with self.assertRaisesRegex(BenchError, "gain_low"):
            self.nets("XCORE IN OUT VCAS GAIN_LOW VDD VSS bacwin_core")

    def test_rails_in_each_mode(self):
        nets = self.nets()
        dc = {"vdd": 1.79, "vss": 0.002, "step_on": 0.0, "x1.xcore.step_on_b": 1.79}
        held_at_rails(dc, nets, "high")
        with self.assertRaisesRegex(BenchError, "low-gain mode needs STEP_ON at VDD"):
            held_at_rails(dc, nets, "low")
        held_at_rails(dict(dc, step_on=1.8, **{"x1.xcore.step_on_b": 0.0}), nets, "low")
        with self.assertRaisesRegex(BenchError, "high-gain mode needs STEP_ON at VSS"):
            held_at_rails(dict(dc, step_on=1.8), nets, "high")

    def test_held_net_off_its_rail_or_missing_fails(self):
        nets = self.nets()
        dc = {"vdd": 1.79, "vss": 0.002, "step_on": 0.0, "x1.xcore.step_on_b": 0.9}
        with self.assertRaisesRegex(BenchError, "step_on_b .* at neither rail"):
            held_at_rails(dc, nets, "high")
        del dc["x1.xcore.step_on_b"]
        with self.assertRaisesRegex(BenchError, "no x1.xcore.step_on_b"):
            held_at_rails(dc, nets, "high")
        with self.assertRaisesRegex(BenchError, "no step_on"):
            held_at_rails({"vdd": 1.79, "vss": 0.002, "x1.xcore.step_on_b": 1.79}, nets, "high")

    def test_rail_tolerance_is_50_mv(self):
        # 40 mV off a rail holds and 60 mV does not, for a held net and for STEP_ON
        nets = self.nets()
        dc = {"vdd": 1.79, "vss": 0.002, "step_on": 0.002, "x1.xcore.step_on_b": 1.79}
        for offset, holds in ((0.04, True), (0.06, False)):
            cases = [(dict(dc, **{"x1.xcore.step_on_b": 1.79 - offset}), "high", "neither rail"),
                     (dict(dc, **{"x1.xcore.step_on_b": 0.002 + offset}), "high", "neither rail"),
                     (dict(dc, step_on=0.002 + offset), "high", "STEP_ON at VSS"),
                     (dict(dc, step_on=1.79 - offset, **{"x1.xcore.step_on_b": 0.002}), "low", "STEP_ON at VDD")]
            for levels, mode, message in cases:
                if holds:
                    held_at_rails(levels, nets, mode)
                else:
                    with self.assertRaisesRegex(BenchError, message):
                        held_at_rails(levels, nets, mode)


if __name__ == "__main__":
    unittest.main()
