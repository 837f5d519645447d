import io
import os
import sys
import tempfile
import unittest
from contextlib import redirect_stdout, redirect_stderr

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "sizing"))
import pick_chi  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "chi")
NOISE_COLUMNS = ["chi", "ls", "lg", "nf_db"]
AC_COLUMNS = ["chi", "s11_db", "gain_db"]


def case(name):
    return os.path.join(CASES, name)


def points_of(noise, ac):
    return pick_chi.summarise(pick_chi.read_table(case(noise), NOISE_COLUMNS),
                              pick_chi.read_table(case(ac), AC_COLUMNS))


class ChooseChi(unittest.TestCase):
    def test_known_answer(self):
        # chi 0.05 has the least worst NF among matched points; 0.03 has the
        # least single NF, 0.02 is better still but misses S11 by 0.1 dB
        best = pick_chi.choose(points_of("noise_ok.txt", "ac_ok.txt"))
        self.assertAlmostEqual(best["chi"], 0.05)
        self.assertAlmostEqual(best["nf_max_db"], 2.9)
        self.assertAlmostEqual(best["s11_max_db"], -7.5)
        self.assertAlmostEqual(best["gain_min_db"], 10.2)
        self.assertAlmostEqual(best["ls"], 0.35e-9)
        self.assertAlmostEqual(best["lg"], 4.2e-9)

    def test_order_of_points(self):
        points = points_of("noise_ok.txt", "ac_ok.txt")
        forward = pick_chi.choose(points)
        backward = pick_chi.choose(list(reversed(points)))
        self.assertEqual(forward["chi"], backward["chi"])

    def test_worst_is_highest_noise_and_reflection(self):
        points = {round(point["chi"], 3): point for point in points_of("noise_ok.txt", "ac_ok.txt")}
        self.assertAlmostEqual(points[0.03]["nf_max_db"], 3.6)
        self.assertAlmostEqual(points[0.02]["s11_max_db"], -6.9)
        self.assertAlmostEqual(points[0.07]["gain_min_db"], 9.0)

    def test_match_bound_is_inclusive_and_signed(self):
        points = points_of("noise_ok.txt", "ac_ok.txt")
        self.assertAlmostEqual(pick_chi.choose(points, s11_limit=-7.5)["chi"], 0.05)
        self.assertAlmostEqual(pick_chi.choose(points, s11_limit=-6.9)["chi"], 0.02)
        with self.assertRaises(pick_chi.SweepError):
            pick_chi.choose(points, s11_limit=-9.5)

    def test_no_matched_point_fails(self):
        with self.assertRaises(pick_chi.SweepError):
            pick_chi.choose(points_of("noise_ok.txt", "ac_unmatched.txt"))

    def test_garbled_value_fails(self):
        with self.assertRaises(pick_chi.SweepError):
            pick_chi.read_table(case("noise_garbled.txt"), NOISE_COLUMNS)

    def test_short_table_fails(self):
        with self.assertRaises(pick_chi.SweepError):
            points_of("noise_short.txt", "ac_ok.txt")

    def test_wrong_header_fails(self):
        with self.assertRaises(pick_chi.SweepError):
            pick_chi.read_table(case("ac_ok.txt"), NOISE_COLUMNS)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(pick_chi.SweepError):
                pick_chi.read_table(os.path.join(folder, "absent.txt"), NOISE_COLUMNS)

    def test_command_line(self):
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(pick_chi.main([case("noise_ok.txt"), case("ac_ok.txt")]), 0)
        self.assertIn("chi = 0.0500", out.getvalue())
        self.assertIn("ls_nh = 0.350", out.getvalue())
        with redirect_stderr(io.StringIO()):
            self.assertEqual(pick_chi.main([case("noise_garbled.txt"), case("ac_ok.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
