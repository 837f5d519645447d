import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "doc"))

import plot_datasheet  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "datasheet")


class ReadValues(unittest.TestCase):
    def test_rows_and_least_sample(self):
        values = plot_datasheet.read_values(os.path.join(CASES, "values.csv"))
        self.assertAlmostEqual(values[("gain", "tt")], 16.1448)
        self.assertAlmostEqual(values[("gain_mismatch", "tt")], 15.2)
        self.assertAlmostEqual(values[("gain_mismatch", "ss_hot")], 13.1)

    def test_least_sample_in_either_order(self):
        text = "row,where,value\nnf,tt sample 1,{}\nnf,tt sample 2,{}\n"
        for first, second in ((3.0, 2.0), (2.0, 3.0)):
            with tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False) as handle:
                handle.write(text.format(first, second))
            try:
                values = plot_datasheet.read_values(handle.name)
                self.assertEqual(values[("nf", "tt")], 2.0)
                self.assertEqual(values[("nf:greatest", "tt")], 3.0)
            finally:
                os.unlink(handle.name)

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.read_values(os.path.join(CASES, "garbled_values.csv"))
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.read_values(os.path.join(CASES, "no_such.csv"))


class ReadCurves(unittest.TestCase):
    def test_columns(self):
        curve = plot_datasheet.read_curve(os.path.join(CASES, "ac_curves.txt"))
        self.assertEqual(curve["frequency"][1], 3.25e9)
        self.assertAlmostEqual(curve["s11_db"][0], -13.299045363)
        self.assertAlmostEqual(curve["gain_db"][2], 17.3)

    def test_garbled_and_missing_fail(self):
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.read_curve(os.path.join(CASES, "garbled_curve.txt"))
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.read_curve(os.path.join(CASES, "no_such.txt"))

    def test_figures(self):
        figures = plot_datasheet.read_figures(os.path.join(CASES, "run.log"))
        self.assertEqual(figures["least_charge_cycles"], 4)
        self.assertAlmostEqual(figures["idd_off_ua"], 0.0025)
        self.assertNotIn("Note", figures)


class ChiSweep(unittest.TestCase):
    def test_worst_over_frequency_at_one_corner(self):
        points = plot_datasheet.worst_by_chi(os.path.join(CASES, "chi_points.txt"), "tt")
        self.assertEqual(points, [(0.01501, 3.44934), (0.05994, 2.91)])
        points = plot_datasheet.worst_by_chi(os.path.join(CASES, "chi_points.txt"), "ss_hot")
        self.assertEqual(points, [(0.01501, 4.9)])

    def test_worst_in_either_order(self):
        text = "chi corner nf_db\n0.05 tt {}\n0.05 tt {}\n"
        for first, second in ((3.0, 2.0), (2.0, 3.0)):
            with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
                handle.write(text.format(first, second))
            try:
                self.assertEqual(plot_datasheet.worst_by_chi(handle.name, "tt"), [(0.05, 3.0)])
            finally:
                os.unlink(handle.name)

    def test_missing_corner_and_file_fail(self):
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.worst_by_chi(os.path.join(CASES, "chi_points.txt"), "nocorner")
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.worst_by_chi(os.path.join(CASES, "no_such.txt"), "tt")

    def test_s11_bound(self):
        # the case's worst S11 is -7.305 dB at chi 0.01501 and -8.131 dB at 0.05994
        path = os.path.join(CASES, "chi_points.txt")
        self.assertEqual(plot_datasheet.s11_bound(path, -7.0), 0.01501)
        self.assertEqual(plot_datasheet.s11_bound(path, -8.0), 0.05994)
        self.assertIsNone(plot_datasheet.s11_bound(path, -13.0))

    def test_s11_bound_takes_the_worst_in_either_order(self):
        text = "chi corner s11_db\n0.02 tt {}\n0.02 ss_hot {}\n0.04 tt -10\n"
        for first, second in ((-6.0, -9.0), (-9.0, -6.0)):
            with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
                handle.write(text.format(first, second))
            try:
                self.assertEqual(plot_datasheet.s11_bound(handle.name, -7.0), 0.04)
            finally:
                os.unlink(handle.name)

    def test_s11_bound_garbled_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt", delete=False) as handle:
            handle.write("chi corner s11_db\n0.02 tt minus\n")
        try:
            with self.assertRaises(plot_datasheet.DataError):
                plot_datasheet.s11_bound(handle.name, -7.0)
        finally:
            os.unlink(handle.name)

    def test_model_table(self):
        table = plot_datasheet.read_curve(os.path.join(CASES, "model_chi.txt"))
        self.assertEqual(table["ls_nh"], [0.1, 0.4])
        self.assertEqual(table["fmatch_db"][1], 2.8178)
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.read_curve(os.path.join(CASES, "garbled_model_chi.txt"))


if __name__ == "__main__":
    unittest.main()


class ChargeCount(unittest.TestCase):
    def test_table_by_corner(self):
        folder = tempfile.mkdtemp()
        try:
            output = os.path.join(folder, "charge.rst")
            plot_datasheet.write_charge(os.path.join(CASES, "charge_run"), output)
            rows = {line.split()[0]: line.split()[1:] for line in open(output) if line.startswith(("tt", "ss", "ff"))}
        finally:
            for name in os.listdir(folder):
                os.unlink(os.path.join(folder, name))
            os.rmdir(folder)
        self.assertEqual(rows["ss_cold"], ["5", "11.400"])
        self.assertEqual(rows["tt"], ["3", "10.610"])
        self.assertEqual(rows["ff_hot"][0], "none")

    def test_missing_corner_and_garbled_count_fail(self):
        folder = tempfile.mkdtemp()
        try:
            for corner in plot_datasheet.CORNERS[:-1]:
                os.makedirs(os.path.join(folder, "spec", "charge_count", corner))
                with open(os.path.join(folder, "spec", "charge_count", corner, "run.log"), "w") as handle:
                    handle.write("idd_macro_final_ma = 10.6\nleast_charge_cycles = 2.5\n")
            with self.assertRaises(plot_datasheet.DataError):
                plot_datasheet.write_charge(folder, os.path.join(folder, "out.rst"))
            for corner in plot_datasheet.CORNERS[:-1]:
                with open(os.path.join(folder, "spec", "charge_count", corner, "run.log"), "w") as handle:
                    handle.write("idd_macro_final_ma = 10.6\nleast_charge_cycles = 3\n")
            with self.assertRaises(plot_datasheet.DataError):
                plot_datasheet.write_charge(folder, os.path.join(folder, "out.rst"))
        finally:
            shutil.rmtree(folder)


class LowGainPlot(unittest.TestCase):
    def setUp(self):
        self.run = tempfile.mkdtemp()
        self.output = os.path.join(self.run, "low.png")
        curve = "frequency gain_db s11_db\n3.2e9 {gain} -12\n4.0e9 {gain} -14\n4.8e9 {gain} -11\n"
        for corner in plot_datasheet.CORNERS:
            self.write("ac", corner, "ac_curves.txt", curve.format(gain=16.5))
            self.write("low_gain", corner, "low_curves.txt", curve.format(gain=5.5))
        points = "power_dbm gain_db\n-40 7.0\n-10 6.1\n-6 4.4\n-8 5.4\n"
        self.write("compression", "tt", "compression_points.txt", points)
        self.write("compression_low", "tt", "compression_points.txt", points)
        self.write("gain_switch", "tt", "gain_switch_curve.txt", "time gain_db\n2.1e-7 17.7\n2.3e-7 12.1\n2.6e-7 7.1\n")
        self.write("gain_switch_up", "tt", "gain_switch_curve.txt", "time gain_db\n2.1e-7 7.1\n2.3e-7 12.4\n2.6e-7 17.8\n")

    def tearDown(self):
        shutil.rmtree(self.run)

    def write(self, bench, corner, name, text):
        folder = plot_datasheet.run_folder(self.run, bench, corner)
        os.makedirs(folder, exist_ok=True)
        with open(os.path.join(folder, name), "w") as handle:
            handle.write(text)

    def test_writes_the_plot(self):
        plot_datasheet.plot_low_gain(self.run, self.output)
        self.assertGreater(os.path.getsize(self.output), 1000)

    def test_missing_column_and_file_fail(self):
        self.write("low_gain", "ss_hot", "low_curves.txt", "frequency s11_db\n3.2e9 -12\n4.0e9 -14\n4.8e9 -11\n")
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.plot_low_gain(self.run, self.output)
        self.tearDown()
        self.setUp()
        os.unlink(os.path.join(plot_datasheet.run_folder(self.run, "gain_switch_up", "tt"), "gain_switch_curve.txt"))
        with self.assertRaises(plot_datasheet.DataError):
            plot_datasheet.plot_low_gain(self.run, self.output)
