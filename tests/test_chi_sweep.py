import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import chi_sweep  # noqa: E402


class Chi(unittest.TestCase):
    def test_known_answer(self):
        # 0.25 nH and 0.24 pF at 4 GHz: (2*pi*4e9)^2 * 0.25e-9 * 0.24e-12 = 0.03790
        self.assertAlmostEqual(chi_sweep.chi_of(0.25, 0.24e-12), 0.03790, places=5)
        self.assertAlmostEqual(chi_sweep.chi_of(0.5, 0.24e-12), 2 * chi_sweep.chi_of(0.25, 0.24e-12))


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
