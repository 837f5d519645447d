#!/usr/bin/env python3
"""Choose the resonance factor chi from the chi sweep.

The sweep gives S11, gain and noise figure across the band at every corner for
each chi, with the input network power matched at that chi. F_match is the worst
in-band noise figure at tt. The chosen chi is the one with the least F_match. If
that point does not hold S11 and gain at every corner, the nearest chi that does
is taken instead, and the reason is printed. The least worst in-band noise figure
of every corner must lie inside the swept range, or the sweep is too narrow.
"""
import argparse
import math
import sys

COLUMNS = ["chi", "ls", "lg", "lsh", "corner", "frequency", "s11_db", "gain_db", "nf_db"]
# 1 dB of S11 and 0.5 dB of gain are left for the wiring that extraction adds
S11_BOUND_DB = -8.0
GAIN_BOUND_DB = 10.5


class SweepError(Exception):
    pass


def read_table(path):
    rows = []
    try:
        handle = open(path)
    except OSError as error:
        raise SweepError(f"{path}: {error.strerror}")
    with handle:
        header = handle.readline().split()
        if header != COLUMNS:
            raise SweepError(f"{path}:1: header {header} is not {COLUMNS}")
        for number, line in enumerate(handle, 2):
            words = line.split()
            if not words:
                continue
            if len(words) != len(COLUMNS):
                raise SweepError(f"{path}:{number}: {len(words)} fields, expected {len(COLUMNS)}")
            row = {"corner": words[4]}
            try:
                for name, word in zip(COLUMNS, words):
                    if name != "corner":
                        row[name] = float(word)
            except ValueError:
                raise SweepError(f"{path}:{number}: not a number in {line.strip()!r}")
            if not all(math.isfinite(value) for key, value in row.items() if key != "corner"):
                raise SweepError(f"{path}:{number}: value out of range in {line.strip()!r}")
            rows.append(row)
    if not rows:
        raise SweepError(f"{path}: no data")
    return rows


def summarise(rows):
    """Worst in-band figures of each chi, by corner and over the corners, in chi order."""
    points = {}
    for row in rows:
        point = points.setdefault(row["chi"], {"chi": row["chi"], "ls": row["ls"], "lg": row["lg"],
                                               "lsh": row["lsh"], "corners": {}})
        if (row["ls"], row["lg"], row["lsh"]) != (point["ls"], point["lg"], point["lsh"]):
            raise SweepError(f"chi {row['chi']}: two input networks")
        worst = point["corners"].setdefault(row["corner"], {"s11_max_db": -math.inf, "gain_min_db": math.inf,
                                                            "nf_max_db": -math.inf, "count": 0})
        worst["s11_max_db"] = max(worst["s11_max_db"], row["s11_db"])
        worst["gain_min_db"] = min(worst["gain_min_db"], row["gain_db"])
        worst["nf_max_db"] = max(worst["nf_max_db"], row["nf_db"])
        worst["count"] += 1
    corners = None
    for point in points.values():
        names = sorted(point["corners"])
        if corners is None:
            corners = names
        if names != corners:
            raise SweepError(f"chi {point['chi']}: corners {names}, expected {corners}")
        if "tt" not in point["corners"]:
            raise SweepError(f"chi {point['chi']}: no tt corner")
        counts = {worst["count"] for worst in point["corners"].values()}
        if len(counts) != 1:
            raise SweepError(f"chi {point['chi']}: corners have different numbers of frequencies")
        point["f_match_db"] = point["corners"]["tt"]["nf_max_db"]
        point["s11_max_db"] = max(worst["s11_max_db"] for worst in point["corners"].values())
        point["gain_min_db"] = min(worst["gain_min_db"] for worst in point["corners"].values())
        point["nf_max_db"] = max(worst["nf_max_db"] for worst in point["corners"].values())
    return sorted(points.values(), key=lambda point: point["chi"])


def holds(point, s11_bound=S11_BOUND_DB, gain_bound=GAIN_BOUND_DB):
    return point["s11_max_db"] <= s11_bound and point["gain_min_db"] >= gain_bound


def choose(points, s11_bound=S11_BOUND_DB, gain_bound=GAIN_BOUND_DB):
    """The least F_match, or the nearest chi to it that holds S11 and gain, with the reason."""
    best = min(points, key=lambda point: (point["f_match_db"], point["chi"]))
    if holds(best, s11_bound, gain_bound):
        return best, "least F_match"
    holding = [point for point in points if holds(point, s11_bound, gain_bound)]
    if not holding:
        raise SweepError(f"no chi holds S11 at {s11_bound} dB and gain at {gain_bound} dB at every corner")
    nearest = min(holding, key=lambda point: (abs(point["chi"] - best["chi"]), point["f_match_db"]))
    reason = (f"least F_match at chi {best['chi']:.4f} gives S11 {best['s11_max_db']:.2f} dB and gain "
              f"{best['gain_min_db']:.2f} dB at the worst corners; nearest chi that holds both")
    return nearest, reason


def brackets(points):
    """For each corner, the point with the least worst in-band noise figure, and whether it lies
    inside the sweep rather than at either end of it."""
    found = {}
    for corner in sorted(points[0]["corners"]):
        best = min(range(len(points)), key=lambda index: (points[index]["corners"][corner]["nf_max_db"], index))
        found[corner] = (points[best], 0 < best < len(points) - 1)
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("table", help="chi_points.txt from the sweep")
    args = parser.parse_args(argv)
    try:
        points = summarise(read_table(args.table))
        chosen, reason = choose(points)
        if len(points) < 3:
            raise SweepError(f"{len(points)} points of chi cannot bracket a minimum")
        bracket = brackets(points)
    except SweepError as error:
        print(f"pick_chi: {error}", file=sys.stderr)
        return 1
    print(f"{'chi':>7} {'Ls nH':>6} {'Lg nH':>6} {'Lsh nH':>7} {'F_match tt':>11} {'NF max':>7} "
          f"{'S11 max':>8} {'gain min':>9}")
    for point in points:
        mark = "  <- chosen" if point is chosen else ""
        print(f"{point['chi']:7.4f} {point['ls'] * 1e9:6.3f} {point['lg'] * 1e9:6.3f} {point['lsh'] * 1e9:7.3f} "
              f"{point['f_match_db']:11.2f} {point['nf_max_db']:7.2f} {point['s11_max_db']:8.2f} "
              f"{point['gain_min_db']:9.2f}{mark}")
    print("NF, S11 and gain are worst in band and over the corners; F_match is the worst in band at tt")
    for corner, (point, inside) in bracket.items():
        where = "inside the sweep" if inside else "at an end of the sweep"
        print(f"least NF at {corner}: {point['corners'][corner]['nf_max_db']:.2f} dB at chi {point['chi']:.4f} "
              f"(Ls {point['ls'] * 1e9:.3f} nH), {where}")
    print(f"reason: {reason}")
    print(f"chi = {chosen['chi']:.4f}")
    print(f"ls_nh = {chosen['ls'] * 1e9:.3f}")
    print(f"lg_nh = {chosen['lg'] * 1e9:.3f}")
    print(f"lsh_nh = {chosen['lsh'] * 1e9:.3f}")
    open_ends = [corner for corner, (_, inside) in bracket.items() if not inside]
    if open_ends:
        print(f"pick_chi: the sweep does not bracket the least noise figure at {', '.join(open_ends)}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
