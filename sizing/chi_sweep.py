#!/usr/bin/env python3
"""Sweep the resonance factor chi with the input network power matched at each point.

For each Ls the sweep places Lg and the shunt inductor L_SH at RFIN so that the
worst in-band S11 at tt is least, which matches the real and the imaginary part
of the input across the band. It then runs S11, gain and noise figure at every
corner of the locked limits and writes them, frequency by frequency, into one
table for sizing/pick_chi.py.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import tomllib
from concurrent.futures import ThreadPoolExecutor

import numpy as np
from scipy.optimize import minimize

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LS_NH = [round(0.10 + 0.025 * step, 3) for step in range(15)]
START_NH = (3.0, 2.5)
TUNE_EVALUATIONS = 60
OMEGA = 2 * math.pi * 4e9
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
COLUMNS = ["chi", "ls", "lg", "lsh", "corner", "frequency", "s11_db", "gain_db", "nf_db"]


class SweepError(Exception):
    pass


def corner_header(corner, models):
    """Model includes, temperature and supply of one corner, as signoff writes them."""
    process = corner["process"]
    rescap = corner.get("res", "typical")
    if corner.get("cap", rescap) != rescap:
        raise SweepError(f"corner {corner['name']}: res and cap differ")
    level = {"typical": "nom", "high": "high", "low": "low"}[rescap]
    files = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{level}.spice",
             f"continuous/parameters_cap_{level}.spice", "continuous/models_global.spice",
             "continuous/models_fet.spice", "continuous/models_bjt.spice", "continuous/models_diodes.spice",
             "continuous/models_resistors.spice", "continuous/models_capacitors.spice",
             f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice",
             f"rescap/res_{rescap}__cap_{rescap}.spice", f"rescap/res_{rescap}__cap_{rescap}__lin.spice"]
    lines = [".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    lines += [f".include {models}/{name}" for name in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines) + "\n"


def read_columns(path, names):
    """A wrdata table with a header line; the first column is the frequency."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if header != ["frequency"] + names:
                raise SweepError(f"{path}: header {header}")
            table = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}")
    except ValueError as error:
        raise SweepError(f"{path}: {error}")
    if table.shape != (33, len(names) + 1) or not np.all(np.isfinite(table)):
        raise SweepError(f"{path}: not 33 finite rows of {len(names) + 1} columns")
    return table


class Runner:
    def __init__(self, build, corners, models):
        self.build = build
        self.headers = {corner["name"]: corner_header(corner, models) for corner in corners}
        self.body = open(os.path.join(ROOT, "sizing", "chi_point.sp")).read()
        self.count = 0
        self.lock = threading.Lock()

    def run(self, corner, lg, ls, lsh, noise):
        """One ngspice run; returns M1's Cgs and the band table (frequency, S11, gain[, NF])."""
        with self.lock:
            self.count += 1
        folder = os.path.join(self.build, "chi_runs", f"{corner}_{ls:.3f}_{lg:.6f}_{lsh:.6f}_{int(noise)}")
        os.makedirs(folder, exist_ok=True)
        deck = "\n".join([f"Bacwin chi sweep point at {corner}", self.headers[corner],
                          f".include {ROOT}/cells/bacwin.spice",
                          f".include {ROOT}/benches/fixture.spice",
                          f".include {ROOT}/benches/controls_on.spice",
                          f".param lg_tune={lg}n ls_tune={ls}n lsh_tune={lsh}n noise_on={int(noise)}",
                          self.body])
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(deck)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write(SPICEINIT)
        for name in ("point_ac.txt", "point_noise.txt"):
            if os.path.exists(os.path.join(folder, name)):
                os.remove(os.path.join(folder, name))
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
        log = result.stdout + result.stderr
        with open(os.path.join(folder, "run.log"), "w") as handle:
            handle.write(log)
        if result.returncode != 0 or re.search(r"error|fatal", log, re.IGNORECASE):
            raise SweepError(f"ngspice failed in {folder}")
        found = re.search(r"^cgs_f = (\S+)$", log, re.MULTILINE)
        if not found:
            raise SweepError(f"{folder}: no cgs_f in the log")
        table = read_columns(os.path.join(folder, "point_ac.txt"), ["s11_db", "gain_db"])
        if noise:
            nf = read_columns(os.path.join(folder, "point_noise.txt"), ["nf_db"])
            if not np.allclose(nf[:, 0], table[:, 0]):
                raise SweepError(f"{folder}: noise and ac frequencies differ")
            table = np.column_stack([table, nf[:, 1]])
        shutil.rmtree(folder)
        return float(found.group(1)), table


def chi_of(ls_nh, cgs):
    """Resonance factor omega*Ls*omega*Cgs at 4 GHz."""
    return OMEGA ** 2 * ls_nh * 1e-9 * cgs


def tune(runner, ls):
    """Lg and L_SH with the least worst in-band S11 at tt, bounded by a count of runs."""
    def worst_s11(values):
        lg, lsh = values
        if lg < 0.5 or lsh < 0.5:
            return 100.0
        return float(np.max(runner.run("tt", round(lg, 6), ls, round(lsh, 6), False)[1][:, 1]))

    start = np.array(START_NH)
    simplex = [start, start + [0.5, 0.0], start + [0.0, 0.5]]
    result = minimize(worst_s11, start, method="Nelder-Mead",
                      options={"initial_simplex": simplex, "maxfev": TUNE_EVALUATIONS,
                               "xatol": 0.005, "fatol": 0.01})
    return round(float(result.x[0]), 3), round(float(result.x[1]), 3)


def sweep_point(runner, corners, ls):
    lg, lsh = tune(runner, ls)
    rows = []
    chi = None
    for corner in corners:
        cgs, table = runner.run(corner, lg, ls, lsh, True)
        if corner == "tt":
            chi = chi_of(ls, cgs)
        rows.append((corner, table))
    return [(chi, ls, lg, lsh, corner, table) for corner, table in rows]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("build", help="folder for the runs and the table")
    parser.add_argument("--limits", default=os.path.join(ROOT, "signoff", "bacwin.limits.toml"))
    parser.add_argument("--jobs", type=int, default=os.cpu_count())
    args = parser.parse_args(argv)
    models = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "combined")
    try:
        with open(args.limits, "rb") as handle:
            corners = tomllib.load(handle)["corner"]
        names = [corner["name"] for corner in corners]
        if "tt" not in names:
            raise SweepError(f"{args.limits}: no tt corner")
        runner = Runner(args.build, corners, models)
        with ThreadPoolExecutor(args.jobs) as pool:
            points = list(pool.map(lambda ls: sweep_point(runner, names, ls), LS_NH))
    except (SweepError, OSError, KeyError) as error:
        print(f"chi_sweep: {error}", file=sys.stderr)
        return 1

    path = os.path.join(args.build, "chi_points.txt")
    with open(path + ".tmp", "w") as handle:
        handle.write(" ".join(COLUMNS) + "\n")
        for point in points:
            for chi, ls, lg, lsh, corner, table in point:
                for row in table:
                    handle.write(f"{chi:.5f} {ls * 1e-9:.4e} {lg * 1e-9:.4e} {lsh * 1e-9:.4e} {corner} "
                                 + " ".join(f"{value:.6g}" for value in row) + "\n")
    os.replace(path + ".tmp", path)
    print(f"chi_sweep: {len(LS_NH)} points, {runner.count} ngspice runs, table in {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
