#!/usr/bin/env python3
"""Choose the resonance factor chi from the chi sweep.

For each chi the sweep writes the noise figure, S11 and gain across the band.
A point counts as matched when its worst in-band S11 meets the specification's
-7 dB. The chosen chi is the matched point with the least worst in-band noise
figure, which is where the technique puts it.
"""
import argparse
import math
import sys

S11_LIMIT_DB = -7.0


class SweepError(Exception):
    pass


def read_table(path, columns):
    """Read a wrdata table with its header lines, which repeat for each sweep point."""
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}")
    with handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if words[0] == "frequency":
                if words != ["frequency"] + columns:
                    raise SweepError(f"{path}:{number}: header {words} is not {['frequency'] + columns}")
                continue
            if len(words) != len(columns) + 1:
                raise SweepError(f"{path}:{number}: {len(words)} fields, expected {len(columns) + 1}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise SweepError(f"{path}:{number}: not a number in {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise SweepError(f"{path}:{number}: value out of range in {line.strip()!r}")
            rows.append(dict(zip(["frequency"] + columns, values)))
    if not rows:
        raise SweepError(f"{path}: no data")
    return rows


def summarise(noise_rows, ac_rows):
    """Worst in-band figures for each chi, in sweep order."""
    if len(noise_rows) != len(ac_rows):
        raise SweepError(f"{len(noise_rows)} noise rows against {len(ac_rows)} ac rows")
    points = []
    for noise, ac in zip(noise_rows, ac_rows):
        if noise["frequency"] != ac["frequency"] or noise["chi"] != ac["chi"]:
            raise SweepError(f"noise and ac rows disagree at chi {noise['chi']}, {noise['frequency']} Hz")
        if not points or points[-1]["chi"] != noise["chi"]:
            points.append({"chi": noise["chi"], "ls": noise["ls"], "lg": noise["lg"],
                           "nf_max_db": -math.inf, "s11_max_db": -math.inf, "gain_min_db": math.inf})
        point = points[-1]
        point["nf_max_db"] = max(point["nf_max_db"], noise["nf_db"])
        point["s11_max_db"] = max(point["s11_max_db"], ac["s11_db"])
        point["gain_min_db"] = min(point["gain_min_db"], ac["gain_db"])
    return points


def choose(points, s11_limit=S11_LIMIT_DB):
    matched = [point for point in points if point["s11_max_db"] <= s11_limit]
    if not matched:
        raise SweepError(f"no sweep point holds S11 at {s11_limit} dB over the band")
    return min(matched, key=lambda point: point["nf_max_db"])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("noise", help="chi_noise.txt from the sweep")
    parser.add_argument("ac", help="chi_ac.txt from the sweep")
    args = parser.parse_args(argv)
    try:
        points = summarise(read_table(args.noise, ["chi", "ls", "lg", "nf_db"]),
                           read_table(args.ac, ["chi", "s11_db", "gain_db"]))
        best = choose(points)
    except SweepError as error:
        print(f"pick_chi: {error}", file=sys.stderr)
        return 1
    print(f"{'chi':>8} {'Ls nH':>7} {'Lg nH':>7} {'NF max dB':>10} {'S11 max dB':>11} {'gain min dB':>12}")
    for point in points:
        mark = "  <- chosen" if point is best else ""
        print(f"{point['chi']:8.4f} {point['ls'] * 1e9:7.3f} {point['lg'] * 1e9:7.3f} "
              f"{point['nf_max_db']:10.2f} {point['s11_max_db']:11.2f} {point['gain_min_db']:12.2f}{mark}")
    print(f"chi = {best['chi']:.4f}")
    print(f"ls_nh = {best['ls'] * 1e9:.3f}")
    print(f"lg_nh = {best['lg'] * 1e9:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
