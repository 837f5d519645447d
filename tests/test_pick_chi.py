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


def case(name):
    return os.path.join(CASES, name)


def points_of(name):
    return pick_chi.summarise(pick_chi.read_table(case(name)))


def reversed_copy(name, folder):
    with open(case(name)) as handle:
        lines = handle.read().splitlines()
    path = os.path.join(folder, "reversed.txt")
    with open(path, "w") as handle:
        handle.write("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    return path


class Summary(unittest.TestCase):
    def test_worst_over_band_and_corners(self):
        points = {point["chi"]: point for point in points_of("points_ok.txt")}
        self.assertEqual(sorted(points), [0.02, 0.04, 0.06])
        low = points[0.02]
        self.assertAlmostEqual(low["f_match_db"], 3.2)
        self.assertAlmostEqual(low["nf_max_db"], 4.4)
        self.assertAlmostEqual(low["s11_max_db"], -8.5)
        self.assertAlmostEqual(low["gain_min_db"], 10.6)
        self.assertAlmostEqual(low["corners"]["tt"]["s11_max_db"], -9)
        self.assertAlmostEqual(low["corners"]["ss_hot"]["gain_min_db"], 10.6)
        self.assertAlmostEqual(points[0.04]["s11_max_db"], -7.6)
        self.assertAlmostEqual(points[0.06]["gain_min_db"], 10.5)

    def test_row_order_does_not_matter(self):
        with tempfile.TemporaryDirectory() as folder:
            backward = pick_chi.summarise(pick_chi.read_table(reversed_copy("points_ok.txt", folder)))
        forward = points_of("points_ok.txt")
        for one, other in zip(forward, backward):
            for key in ("chi", "f_match_db", "nf_max_db", "s11_max_db", "gain_min_db"):
                self.assertEqual(one[key], other[key])


class Choice(unittest.TestCase):
    def test_least_f_match_when_it_holds(self):
        chosen, reason = pick_chi.choose(points_of("points_ok.txt"), s11_bound=-7.5)
        self.assertAlmostEqual(chosen["chi"], 0.04)
        self.assertEqual(reason, "least F_match")

    def test_nearest_holding_point_on_a_tie_takes_lower_f_match(self):
        # 0.04 misses S11 at ss_hot; 0.02 and 0.06 are equally near, 0.06 has the lower F_match
        chosen, reason = pick_chi.choose(points_of("points_ok.txt"))
        self.assertAlmostEqual(chosen["chi"], 0.06)
        self.assertAlmostEqual(chosen["lsh"], 2.5e-9)
        self.assertIn("nearest chi", reason)

    def test_gain_bound_is_inclusive(self):
        points = points_of("points_ok.txt")
        self.assertAlmostEqual(pick_chi.choose(points, gain_bound=10.5)[0]["chi"], 0.06)
        self.assertAlmostEqual(pick_chi.choose(points, gain_bound=10.55)[0]["chi"], 0.02)

    def test_both_orders_of_points(self):
        points = points_of("points_ok.txt")
        for bounds in ({}, {"s11_bound": -7.5}, {"gain_bound": 10.55}):
            forward = pick_chi.choose(points, **bounds)[0]
            backward = pick_chi.choose(list(reversed(points)), **bounds)[0]
            self.assertEqual(forward["chi"], backward["chi"])

    def test_nothing_holds_fails(self):
        with self.assertRaises(pick_chi.SweepError):
            pick_chi.choose(points_of("points_ok.txt"), s11_bound=-12)


class Bracket(unittest.TestCase):
    def test_least_noise_figure_inside_the_sweep(self):
        found = pick_chi.brackets(points_of("points_ok.txt"))
        self.assertEqual(sorted(found), ["ss_hot", "tt"])
        for corner in ("tt", "ss_hot"):
            point, inside = found[corner]
            self.assertAlmostEqual(point["chi"], 0.04)
            self.assertTrue(inside)

    def test_least_noise_figure_at_an_end(self):
        # at ss_hot the worst in-band noise figure falls to 3.9 dB at the last chi
        found = pick_chi.brackets(points_of("points_open_end.txt"))
        self.assertAlmostEqual(found["ss_hot"][0]["chi"], 0.06)
        self.assertFalse(found["ss_hot"][1])
        self.assertTrue(found["tt"][1])

    def test_both_orders_of_rows(self):
        with tempfile.TemporaryDirectory() as folder:
            backward = pick_chi.summarise(pick_chi.read_table(reversed_copy("points_open_end.txt", folder)))
        found = pick_chi.brackets(backward)
        self.assertAlmostEqual(found["ss_hot"][0]["chi"], 0.06)
        self.assertFalse(found["ss_hot"][1])

    def test_open_end_exits_nonzero_and_names_the_corner(self):
        error = io.StringIO()
        with redirect_stdout(io.StringIO()), redirect_stderr(error):
            self.assertEqual(pick_chi.main([case("points_open_end.txt")]), 1)
        self.assertIn("ss_hot", error.getvalue())
        self.assertNotIn("tt", error.getvalue().split("at ")[-1])


class BadInput(unittest.TestCase):
    def test_garbled_value_fails(self):
        with self.assertRaises(pick_chi.SweepError):
            pick_chi.read_table(case("points_garbled.txt"))

    def test_short_row_fails(self):
        with self.assertRaises(pick_chi.SweepError):
            pick_chi.read_table(case("points_short.txt"))

    def test_missing_corner_fails(self):
        with self.assertRaises(pick_chi.SweepError):
            points_of("points_missing_corner.txt")

    def test_wrong_header_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "header.txt")
            with open(case("points_ok.txt")) as source, open(path, "w") as target:
                lines = source.read().splitlines()
                target.write("\n".join([lines[0].replace("s11_db", "s21_db")] + lines[1:]) + "\n")
            with self.assertRaises(pick_chi.SweepError):
                pick_chi.read_table(path)

    def test_missing_file_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(pick_chi.SweepError):
                pick_chi.read_table(os.path.join(folder, "absent.txt"))


class CommandLine(unittest.TestCase):
    def test_prints_choice_and_reason(self):
        out = io.StringIO()
        with redirect_stdout(out):
            self.assertEqual(pick_chi.main([case("points_ok.txt")]), 0)
        self.assertIn("chi = 0.0600", out.getvalue())
        self.assertIn("lg_nh = 3.200", out.getvalue())
        self.assertIn("nearest chi", out.getvalue())

    def test_garbled_input_exits_nonzero(self):
        with redirect_stderr(io.StringIO()):
            self.assertEqual(pick_chi.main([case("points_garbled.txt")]), 1)


if __name__ == "__main__":
    unittest.main()
