import math
import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import chi_sweep  # noqa: E402


class Chi(unittest.TestCase):
    def test_known_answer(self):
        # 0.25 nH and 0.24 pF at 4 GHz: (2*pi*4e9)^2 * 0.25e-9 * 0.24e-12 = 0.03790
        self.assertAlmostEqual(chi_sweep.chi_of(0.25, 0.24e-12), 0.03790, places=5)
        self.assertAlmostEqual(chi_sweep.chi_of(0.5, 0.24e-12), 2 * chi_sweep.chi_of(0.25, 0.24e-12))


def synthetic_nodes(frequency, core, pad, lg, lsh):
    """Node voltages of a known network driven by a 1 V EMF through 50 ohm."""
    omega = 2 * math.pi * frequency
    z_lg = chi_sweep.inductor(lg, omega)
    admittance = pad + 1 / chi_sweep.inductor(lsh, omega) + 1 / (z_lg + core)
    rfin = (1 / admittance) / (1 / admittance + 50)
    gate_side = rfin * core / (z_lg + core)
    emf = np.ones_like(rfin)
    return np.column_stack([emf.real, emf.imag, rfin.real, rfin.imag, gate_side.real, gate_side.imag])


class Inductor(unittest.TestCase):
    def test_loss_is_a_tenth_of_the_reactance_at_4ghz(self):
        z = chi_sweep.inductor(2.0, 2 * math.pi * 4e9)
        self.assertAlmostEqual(z.imag, 50.265, places=2)
        self.assertAlmostEqual(z.real, 5.0265, places=3)
        # the loss resistance is fixed, so at 2 GHz it is a fifth of the reactance
        z = chi_sweep.inductor(2.0, 2 * math.pi * 2e9)
        self.assertAlmostEqual(z.real / z.imag, 0.2, places=6)


class InputNetwork(unittest.TestCase):
    frequency = np.linspace(3.2e9, 4.8e9, 33)

    def test_split_recovers_core_and_pad(self):
        omega = 2 * math.pi * self.frequency
        core = 30 - 1j / (omega * 0.4e-12)
        pad = 1j * omega * 0.3e-12 + 1e-4
        nodes = synthetic_nodes(self.frequency, core, pad, 3.0, 2.5)
        network = chi_sweep.Input(self.frequency, nodes, 3.0, 2.5)
        self.assertTrue(np.allclose(network.core, core))
        self.assertTrue(np.allclose(network.pad, pad))

    def test_known_reflection(self):
        # 100 ohm behind a vanishing Lg and a huge Lsh reflects a third: -9.54 dB
        nodes = synthetic_nodes(self.frequency, np.full(33, 100 + 0j), np.zeros(33), 1e-6, 1e6)
        network = chi_sweep.Input(self.frequency, nodes, 1e-6, 1e6)
        self.assertTrue(np.allclose(network.s11_db(1e-6, 1e6), 20 * math.log10(1 / 3), atol=1e-3))
        # 25 ohm reflects the same magnitude with the other sign
        nodes = synthetic_nodes(self.frequency, np.full(33, 25 + 0j), np.zeros(33), 1e-6, 1e6)
        network = chi_sweep.Input(self.frequency, nodes, 1e-6, 1e6)
        self.assertTrue(np.allclose(network.s11_db(1e-6, 1e6), 20 * math.log10(1 / 3), atol=1e-3))

    def test_tune_is_no_worse_than_the_grid_or_its_neighbours(self):
        omega = 2 * math.pi * self.frequency
        core = 35 - 1j / (omega * 0.45e-12)
        pad = 1j * omega * 0.35e-12
        nodes = synthetic_nodes(self.frequency, core, pad, 3.0, 2.5)
        network = chi_sweep.Input(self.frequency, nodes, 3.0, 2.5)
        lg, lsh = chi_sweep.tune(network)
        worst = network.s11_db(lg, lsh).max()
        grid_lg, grid_lsh = np.meshgrid(chi_sweep.GRID_NH, chi_sweep.GRID_NH, indexing="ij")
        self.assertLessEqual(worst, network.s11_db(grid_lg, grid_lsh).max(axis=-1).min() + 1e-3)
        for step_lg, step_lsh in ((0.02, 0), (-0.02, 0), (0, 0.02), (0, -0.02)):
            self.assertLessEqual(worst, network.s11_db(lg + step_lg, lsh + step_lsh).max() + 1e-6)
        # a matched input: the worst in-band S11 is well under -10 dB
        self.assertLess(worst, -10)

    def test_no_current_into_lg_fails(self):
        nodes = synthetic_nodes(self.frequency, np.full(33, 50 + 0j), np.zeros(33), 3.0, 2.5)
        nodes[:, 4:6] = nodes[:, 2:4]
        with self.assertRaises(chi_sweep.SweepError):
            chi_sweep.Input(self.frequency, nodes, 3.0, 2.5)


class CornerHeader(unittest.TestCase):
    def test_typical_corner(self):
        header = chi_sweep.corner_header({"name": "tt", "process": "tt", "vdd": 1.8, "temp": 27}, "/kit")
        self.assertIn(".include /kit/continuous/parameters_fet_tt.spice", header)
        self.assertIn(".include /kit/continuous/parameters_res_nom.spice", header)
        self.assertIn(".include /kit/rescap/res_typical__cap_typical__lin.spice", header)
        self.assertIn(".temp 27", header)
        self.assertIn(".param vdd=1.8", header)

    def test_slow_corner_with_high_passives(self):
        corner = {"name": "ss_hot", "process": "ss", "vdd": 1.71, "temp": 85, "res": "high", "cap": "high"}
        header = chi_sweep.corner_header(corner, "/kit")
        self.assertIn(".include /kit/corners/ss.spice", header)
        self.assertIn(".include /kit/continuous/parameters_cap_high.spice", header)
        self.assertIn(".include /kit/rescap/res_high__cap_high.spice", header)
        self.assertNotIn("_tt", header)
        self.assertIn(".temp 85", header)

    def test_mixed_passives_fail(self):
        corner = {"name": "odd", "process": "ff", "vdd": 1.89, "temp": -40, "res": "high", "cap": "low"}
        with self.assertRaises(chi_sweep.SweepError):
            chi_sweep.corner_header(corner, "/kit")


class BandTable(unittest.TestCase):
    def write(self, folder, text):
        path = os.path.join(folder, "point_ac.txt")
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def rows(self, count):
        return "".join(f" {3.2e9 + 0.05e9 * k:.7e} {-10 - k * 0.1:.7e} {12.0:.7e}\n" for k in range(count))

    def test_reads_a_band(self):
        with tempfile.TemporaryDirectory() as folder:
            table = chi_sweep.read_columns(self.write(folder, " frequency s11_db gain_db\n" + self.rows(33)),
                                           ["s11_db", "gain_db"])
        self.assertEqual(table.shape, (33, 3))
        self.assertAlmostEqual(table[32, 1], -13.2)

    def test_short_band_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(chi_sweep.SweepError):
                chi_sweep.read_columns(self.write(folder, " frequency s11_db gain_db\n" + self.rows(32)),
                                       ["s11_db", "gain_db"])

    def test_garbled_value_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            text = " frequency s11_db gain_db\n" + self.rows(33).replace("1.2000000e+01", "nan", 1)
            with self.assertRaises(chi_sweep.SweepError):
                chi_sweep.read_columns(self.write(folder, text), ["s11_db", "gain_db"])

    def test_wrong_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(chi_sweep.SweepError):
                chi_sweep.read_columns(self.write(folder, " frequency nf_db gain_db\n" + self.rows(33)),
                                       ["s11_db", "gain_db"])

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(chi_sweep.SweepError):
                chi_sweep.read_columns(os.path.join(folder, "absent.txt"), ["s11_db", "gain_db"])


if __name__ == "__main__":
    unittest.main()
