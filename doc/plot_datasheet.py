#!/usr/bin/env python3
"""Datasheet curves and per-corner table from a finished signoff run of signoff/bacwin.toml."""
import argparse
import csv
import math
import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_cold", "ff_hot"]
COLOURS = {"tt": "black", "ss_hot": "tab:red", "ss_cold": "tab:blue", "ff_cold": "tab:cyan", "ff_hot": "tab:orange"}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")

# rows of the table, in order: (row, what, origin)
TABLE_ROWS = [
    ("gain", "Gain, EMF to mixer load, least in band (dB)", "extracted"),
    ("gain_mismatch", "Gain, least of 30 mismatch samples (dB)", "extracted"),
    ("s11", "S11, greatest in band (dB)", "extracted"),
    ("nf", "Noise figure, greatest in band (dB)", "extracted"),
    ("stability_k", "Rollett K, least, 0.1 to 20 GHz, port 2 on bench ground", "extracted"),
    ("stability_delta", "Rollett delta, greatest, port 2 on bench ground", "extracted"),
    ("stability_k_weak_ground", "Rollett K, 0.3 nH ground, port 2 on VSS (own row)", "extracted"),
    ("stability_delta_weak_ground", "Rollett delta, 0.3 nH ground, port 2 on VSS (own row)", "extracted"),
    ("mirror_ratio", "M1/IBIAS over the stated ratio, least of 30 samples (own row)", "extracted"),
    ("mirror_ratio:greatest", "M1/IBIAS over the stated ratio, greatest of 30 samples", "extracted"),
    ("ibias_headroom", "VDD less IBIAS pin voltage (V, own row)", "extracted"),
    ("idd_on", "Supply current on (mA)", "extracted"),
    ("idd_off", "Supply current in power-down (uA)", "extracted"),
    ("idd_off_static", "Power-down current, clamped, no sequencer (uA, own row)", "extracted"),
    ("wake", "Enable to READY, current settled (ns)", "extracted"),
    ("function", "Whole circuit, 4 GHz gain after wake-up (dB)", "extracted"),
    ("function_typical", "Whole circuit at tt alone (dB)", "extracted"),
    ("model_nf", "Model NF less .noise NF at 4 GHz (dB)", "model and extracted"),
    ("nf_typical", "Noise figure, stretch, tt (dB)", "extracted"),
    ("p1db", "Input 1 dB compression, stretch, tt (dBm)", "extracted"),
    ("esd_above_vdd", "ESD pair alone, pad above VDD at 10 mA (V)", "extracted"),
    ("esd_below_vss", "ESD pair alone, pad below VSS at 10 mA (V)", "extracted"),
    ("ready_count", "READY edges after ENABLE, CHARGE_CYCLES 7", "extracted"),
    ("ready_count_5", "READY edges after ENABLE, CHARGE_CYCLES 5", "extracted"),
    ("stability_bias", "RFOUT DC shift from the stability port (mV)", "extracted"),
    ("clamped_before_enable", "VBIAS before ENABLE (mV)", "extracted"),
    ("model_chi_bracketed", "Model's least F_match inside the chi sweep", "model"),
    ("gain_step", "Low-gain step, least in band (dB, own row)", "extracted"),
    ("gain_low", "Low-gain gain, least in band (dB, own row)", "extracted"),
    ("s11_low", "Low-gain S11, greatest in band (dB, own row)", "extracted"),
    ("nf_low", "Low-gain noise figure, greatest in band (dB, own row)", "extracted"),
    ("stability_k_low", "Low-gain Rollett K, port 2 on bench ground (own row)", "extracted"),
    ("stability_delta_low", "Low-gain Rollett delta, port 2 on bench ground (own row)", "extracted"),
    ("stability_k_low_weak_ground", "Low-gain Rollett K, 0.3 nH ground, port 2 on VSS (own row)", "extracted"),
    ("stability_delta_low_weak_ground", "Low-gain Rollett delta, 0.3 nH ground, port 2 on VSS (own row)", "extracted"),
    ("ip1db_low", "Low-gain input 1 dB compression, tt (dBm, own row)", "extracted"),
    ("idd_low", "Low-gain less high-gain supply current, tt (mA, own row)", "extracted"),
    ("gain_switch", "GAIN_LOW rising to low gain within 1 dB, tt (ns, own row)", "extracted"),
    ("gain_switch_up", "GAIN_LOW falling to high gain within 1 dB, tt (ns, own row)", "extracted"),
    ("gain_switch_ready", "Least READY through the change to low gain, tt (V, own row)", "extracted"),
    ("gain_switch_up_ready", "Least READY through the change to high gain, tt (V, own row)", "extracted"),
    ("function_low", "Whole circuit woken in the low-gain mode, 4 GHz gain (dB, own row)", "extracted"),
    ("model_nf_low", "Low-gain model NF less .noise NF at 4 GHz (dB, own row)", "model and extracted"),
    ("seq_bench", "Sequencer testbench failures", "RTL"),
    ("seq_bench_checks", "Sequencer testbench checks", "RTL"),
    ("seq_reset", "Sequencer unknown outputs after reset", "RTL"),
    ("seq_setup_slow", "Sequencer setup slack, slow (ns)", "routed"),
    ("seq_setup_fast", "Sequencer setup slack, fast (ns)", "routed"),
    ("seq_hold_slow", "Sequencer hold slack, slow (ns)", "routed"),
    ("seq_hold_fast", "Sequencer hold slack, fast (ns)", "routed"),
    ("seq_route", "Sequencer routing violations", "routed"),
]


# figures printed by the benches, by corner: (bench, figure, what)
FIGURE_ROWS = [
    ("ac", "gain_4ghz_db", "Gain at 4 GHz (dB)"),
    ("noise", "nf_4ghz_db", "Noise figure at 4 GHz (dB)"),
    ("ac", "ibias_v", "IBIAS pin voltage (V)"),
    ("ac", "idd_ma", "Supply current, operating point (mA)"),
    ("ac", "m1_ma", "M1's current, operating point (mA)"),
    ("ac", "m1_over_ibias", "M1's current over IBIAS"),
    ("stability", "s12_max_db", "Greatest S12, 0.1 to 20 GHz (dB)"),
    ("wake", "ready_ns", "ENABLE to READY at CHARGE_CYCLES 7 (ns)"),
    ("wake", "idd_seq_off_ua", "Sequencer's share of the power-down current (uA)"),
    ("model", "nf_model_db", "Model noise figure at 4 GHz (dB)"),
    ("model", "nf_spice_db", ".noise noise figure at 4 GHz (dB)"),
    ("model", "nf_model_minus_spice_db", "Model less .noise (dB)"),
    ("model", "fmin_4ghz_db", "Model Fmin at 4 GHz (dB)"),
    ("model", "rn_4ghz_ohm", "Model Rn at 4 GHz (ohm)"),
    ("model", "gopt_4ghz_ms", "Model Gopt at 4 GHz (mS)"),
    ("model", "bopt_4ghz_ms", "Model Bopt at 4 GHz (mS)"),
    ("model", "m1_ft_ghz", "M1 fT (GHz)"),
    ("low_gain", "gain_step_4ghz_db", "Low-gain step at 4 GHz (dB)"),
    ("low_gain", "gain_low_4ghz_db", "Low-gain gain at 4 GHz (dB)"),
    ("low_gain", "nf_low_4ghz_db", "Low-gain noise figure at 4 GHz (dB)"),
    ("low_gain", "out_low_dc_v", "OUT in the low-gain mode (V)"),
    ("model_low", "nf_low_model_db", "Model low-gain noise figure at 4 GHz (dB)"),
    ("model_low", "nf_low_spice_db", ".noise low-gain noise figure at 4 GHz (dB)"),
    ("model", "chi_model_opt", "chi at the model's least worst in-band F_match"),
    ("model", "ls_model_opt_nh", "Ls at the model's least worst in-band F_match (nH)"),
]

# figures of the sequencer's flow, which has no corner
FLOW_ROWS = [
    ("setup_slack_slow_ns", "Setup slack, slow Liberty corner (ns)"),
    ("hold_slack_slow_ns", "Hold slack, slow Liberty corner (ns)"),
    ("setup_slack_fast_ns", "Setup slack, fast Liberty corner (ns)"),
    ("hold_slack_fast_ns", "Hold slack, fast Liberty corner (ns)"),
    ("route_violations", "Routing violations"),
    ("seq_area_um2", "Die area (um2)"),
    ("seq_cells", "Logic cells"),
    ("seq_power_active_uw", "Power while waking, tt Liberty (uW)"),
    ("seq_power_down_uw", "Power in power-down, tt Liberty (uW)"),
    ("seq_power_down_leaky_uw", "Power in power-down, ff 100 C 1.95 V Liberty (uW)"),
]


class DataError(Exception):
    pass


def read_values(path):
    """Rows of spec/values.csv as {(row, corner): value}. Samples ("tt sample 3") keep the least
    value under the row's name and the greatest under "row:greatest"."""
    try:
        handle = open(path, newline="")
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    values = {}
    with handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise DataError(f"{path}: no row, where and value columns")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError) as error:
                raise DataError(f"{path}: bad value in {line}") from error
            corner = line["where"].split(" sample ")[0]
            key = (line["row"], corner)
            if " sample " in line["where"]:
                values[key] = min(values.get(key, math.inf), value)
                greatest = (line["row"] + ":greatest", corner)
                values[greatest] = max(values.get(greatest, -math.inf), value)
            else:
                values[key] = value
    if not values:
        raise DataError(f"{path}: no rows")
    return values


def read_figures(path):
    """The 'name = number' lines that a bench printed into its run.log."""
    try:
        text = open(path).read()
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                continue
    return figures


def read_curve(path):
    """A table with a header line, such as a wrdata file, as {name: [values]}; '#' lines are comments."""
    try:
        lines = [line.split() for line in open(path) if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    if len(lines) < 3:
        raise DataError(f"{path}: fewer than two points")
    names = lines[0]
    columns = {name: [] for name in names}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(names)}")
        try:
            for name, field in zip(names, fields):
                columns[name].append(float(field))
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from error
    return columns


def run_folder(signoff, bench, corner):
    return os.path.join(signoff, "spec", bench, corner)


def bench_figures(signoff, bench, corner):
    """What a deck (run.log) or a command bench (command.log) printed at a corner."""
    folder = run_folder(signoff, bench, corner)
    for name in ("run.log", "command.log"):
        if os.path.exists(os.path.join(folder, name)):
            return read_figures(os.path.join(folder, name))
    raise DataError(f"{folder}: no run.log or command.log")


def worst_by_chi(path, corner="tt"):
    """Greatest noise figure over frequency at each chi of the transistor sweep, at one corner."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    if not lines or lines[0][:1] != ["chi"]:
        raise DataError(f"{path}: no header")
    header = lines[0]
    try:
        chi_at, corner_at, nf_at = header.index("chi"), header.index("corner"), header.index("nf_db")
    except ValueError as error:
        raise DataError(f"{path}: {error}") from error
    worst = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        if fields[corner_at] != corner:
            continue
        try:
            chi, nf = float(fields[chi_at]), float(fields[nf_at])
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from error
        worst[chi] = max(worst.get(chi, -math.inf), nf)
    if not worst:
        raise DataError(f"{path}: no points at {corner}")
    return sorted(worst.items())


def s11_bound(path, limit):
    """The least chi of the transistor sweep from which the greatest S11 over the band and every
    corner stays at or under limit for every larger chi; None if the last point misses."""
    try:
        lines = [line.split() for line in open(path) if line.strip()]
    except OSError as error:
        raise DataError(f"{path}: {error}") from error
    if not lines or lines[0][:1] != ["chi"]:
        raise DataError(f"{path}: no header")
    header = lines[0]
    try:
        chi_at, s11_at = header.index("chi"), header.index("s11_db")
    except ValueError as error:
        raise DataError(f"{path}: {error}") from error
    worst = {}
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} fields, header has {len(header)}")
        try:
            chi, s11 = float(fields[chi_at]), float(fields[s11_at])
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from error
        worst[chi] = max(worst.get(chi, -math.inf), s11)
    if not worst:
        raise DataError(f"{path}: no points")
    bound = None
    for chi in sorted(worst, reverse=True):
        if worst[chi] > limit:
            break
        bound = chi
    return bound


def plot_frequency(signoff, output):
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.4))
    panels = [(axes[0][0], "ac", "ac_curves.txt", "gain_db", "Gain, EMF to mixer load (dB)"),
              (axes[0][1], "ac", "ac_curves.txt", "s11_db", "S11 (dB)"),
              (axes[1][0], "noise", "noise_curve.txt", "nf_db", "Noise figure (dB)"),
              (axes[1][1], "stability", "stability_curves.txt", "k", "Rollett K")]
    for axis, bench, name, column, label in panels:
        for corner in CORNERS:
            curve = read_curve(os.path.join(run_folder(signoff, bench, corner), name))
            if column not in curve:
                raise DataError(f"{bench} {corner}: no column {column}")
            axis.plot([f / 1e9 for f in curve["frequency"]], curve[column], color=COLOURS[corner], label=corner)
        axis.set_ylabel(label)
        axis.set_xlabel("Frequency (GHz)")
        axis.grid(True, alpha=0.3)
    axes[1][1].set_yscale("log")
    axes[1][1].set_xscale("log")
    axes[0][0].legend(fontsize=8)
    figure.suptitle("Extracted blocks, VDD through 1 nH and 0.1 ohm, ground through 0.1 nH, signoff run of signoff/bacwin.toml", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_low_gain(signoff, output):
    figure, axes = plt.subplots(2, 2, figsize=(9, 6.4))
    for corner in CORNERS:
        high = read_curve(os.path.join(run_folder(signoff, "ac", corner), "ac_curves.txt"))
        low = read_curve(os.path.join(run_folder(signoff, "low_gain", corner), "low_curves.txt"))
        for curve, style, mode in ((high, "-", "high"), (low, "--", "low")):
            for column in ("gain_db", "s11_db"):
                if column not in curve:
                    raise DataError(f"{mode}-gain curve at {corner}: no column {column}")
            frequency = [f / 1e9 for f in curve["frequency"]]
            axes[0][0].plot(frequency, curve["gain_db"], style, color=COLOURS[corner],
                            label=corner if mode == "high" else None)
            axes[0][1].plot(frequency, curve["s11_db"], style, color=COLOURS[corner])
    axes[0][0].set_ylabel("Gain, EMF to mixer load (dB)")
    axes[0][1].set_ylabel("S11 (dB)")
    for axis in axes[0]:
        axis.set_xlabel("Frequency (GHz); solid high gain, dashed low gain")
    axes[0][0].legend(fontsize=8)

    for bench, style, mode in (("compression", "o-", "high gain"), ("compression_low", "s--", "low gain")):
        points = read_curve(os.path.join(run_folder(signoff, bench, "tt"), "compression_points.txt"))
        for column in ("power_dbm", "gain_db"):
            if column not in points:
                raise DataError(f"{bench} tt: no column {column}")
        order = sorted(range(len(points["power_dbm"])), key=lambda index: points["power_dbm"][index])
        axes[1][0].plot([points["power_dbm"][index] for index in order], [points["gain_db"][index] for index in order],
                        style, color="black", label=mode)
    axes[1][0].set_xlabel("Available input power at 4 GHz, tt (dBm)")
    axes[1][0].set_ylabel("Gain (dB)")
    axes[1][0].legend(fontsize=8)

    for bench, style, label in (("gain_switch", "-", "GAIN_LOW rises"), ("gain_switch_up", "--", "GAIN_LOW falls")):
        switch = read_curve(os.path.join(run_folder(signoff, bench, "tt"), "gain_switch_curve.txt"))
        for column in ("time", "gain_db"):
            if column not in switch:
                raise DataError(f"{bench} tt: no column {column}")
        axes[1][1].plot([value * 1e9 for value in switch["time"]], switch["gain_db"], style, color="black",
                        label=label)
    axes[1][1].set_xlabel("Time (ns), tt; GAIN_LOW's edge at 70.6 ns, STEP_ON at 110 ns")
    axes[1][1].legend(fontsize=8)
    axes[1][1].set_ylabel("4 GHz gain in 1 ns windows (dB)")
    for axis in axes.flat:
        axis.grid(True, alpha=0.3)
    figure.suptitle("Both gain modes, extracted blocks with the package network, signoff run of signoff/bacwin.toml", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_chi(signoff, sweep, output):
    figure, axes = plt.subplots(1, 2, figsize=(10, 4), sharey=True)
    bound = s11_bound(sweep, -7.0)
    for corner in CORNERS:
        model = read_curve(os.path.join(run_folder(signoff, "model", corner), "model_chi.txt"))
        least = min(range(len(model["chi"])), key=lambda index: model["fmatch_db"][index])
        axes[0].plot(model["chi"], model["fmatch_db"], color=COLOURS[corner], label=corner)
        axes[0].plot(model["chi"][least], model["fmatch_db"][least], "o", color=COLOURS[corner])
        transistor = worst_by_chi(sweep, corner)
        least = min(range(len(transistor)), key=lambda index: transistor[index][1])
        axes[1].plot([point[0] for point in transistor], [point[1] for point in transistor], ".-",
                     color=COLOURS[corner], label=corner)
        axes[1].plot(transistor[least][0], transistor[least][1], "o", color=COLOURS[corner])
    for axis in axes:
        if bound is not None:
            axis.axvspan(0, bound, color="grey", alpha=0.15, label="S11 above -7 dB at a corner")
        axis.set_xlabel("chi at 4 GHz")
        axis.grid(True, alpha=0.3)
    axes[0].set_ylabel("Worst in-band noise figure (dB)")
    axes[0].set_title("model, input network placed at each corner", fontsize=9)
    axes[1].set_title("transistor sweep, input network placed at tt", fontsize=9)
    axes[1].legend(fontsize=8)
    figure.suptitle("F_match against chi, dots at each curve's least value", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def plot_wake(signoff, output):
    figure, axes = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    for corner in ("tt", "ss_cold"):
        curve = read_curve(os.path.join(run_folder(signoff, "wake", corner), "wake_supply.txt"))
        for name in ("time", "idd", "ready"):
            if name not in curve:
                raise DataError(f"wake {corner}: no column {name}")
        time_ns = [value * 1e9 for value in curve["time"]]
        axes[0].plot(time_ns, [value * 1e3 for value in curve["idd"]], color=COLOURS[corner], label=corner)
        axes[1].plot(time_ns, curve["ready"], color=COLOURS[corner], label=corner)
    axes[0].set_ylabel("Supply current (mA)")
    axes[1].set_ylabel("READY (V)")
    axes[1].set_xlabel("Time (ns); ENABLE rises at 130.5 ns and falls at 700 ns")
    for axis in axes:
        axis.grid(True, alpha=0.3)
        axis.legend(fontsize=8)
    figure.suptitle("Wake bench, extracted blocks, sequencer on the kit's cells", fontsize=10)
    figure.tight_layout()
    figure.savefig(output, dpi=80)
    plt.close(figure)


def format_value(value):
    if value == int(value) or abs(value) >= 1000:
        return f"{value:.0f}"
    return f"{value:.4g}"


def rst_table(rows):
    """A simple reStructuredText table, the first row its header, as lines."""
    widths = [max(len(row[index]) for row in rows) for index in range(len(rows[0]))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule]
    for number, row in enumerate(rows):
        lines.append("  ".join(cell.ljust(width) for cell, width in zip(row, widths)).rstrip())
        if number == 0:
            lines.append(rule)
    return lines + [rule, ""]


def write_table(values, output, title):
    rows = [("Row", "Origin") + tuple(CORNERS)]
    for row, what, origin in TABLE_ROWS:
        cells = [format_value(values.get((row, corner))) if (row, corner) in values else "" for corner in CORNERS]
        if not any(cells):
            raise DataError(f"values.csv: no value of row {row}")
        rows.append((what, origin) + tuple(cells))
    lines = [f".. Generated by doc/plot_datasheet.py from {title}; do not edit.", ""] + rst_table(rows)
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def write_figures(signoff, output, title):
    rows = [("Figure", "Bench") + tuple(CORNERS)]
    for bench, name, what in FIGURE_ROWS:
        cells = []
        for corner in CORNERS:
            figures = bench_figures(signoff, bench, corner)
            if name not in figures:
                raise DataError(f"{bench} {corner}: no figure {name}")
            cells.append(format_value(figures[name]))
        rows.append((what, bench) + tuple(cells))
    flow = bench_figures(signoff, "seq_flow", "tt")
    flow_rows = [("Figure", "Value")]
    for name, what in FLOW_ROWS:
        if name not in flow:
            raise DataError(f"seq_flow: no figure {name}")
        flow_rows.append((what, format_value(flow[name])))
    lines = [f".. Generated by doc/plot_datasheet.py from {title}; do not edit.", ""]
    lines += rst_table(rows) + rst_table(flow_rows)
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def write_charge(run, output):
    """The least CHARGE_CYCLES by corner from a run of the charge_count bench; -1 means none of
    0 to 7 settles."""
    rows = [("Corner", "Least CHARGE_CYCLES", "Macro's final current (mA)")]
    for corner in CORNERS:
        figures = bench_figures(run, "charge_count", corner)
        for name in ("least_charge_cycles", "idd_macro_final_ma"):
            if name not in figures:
                raise DataError(f"charge_count {corner}: no figure {name}")
        count = figures["least_charge_cycles"]
        if count != int(count) or not -1 <= count <= 7:
            raise DataError(f"charge_count {corner}: least_charge_cycles = {count} is no count")
        rows.append((corner, "none" if count < 0 else f"{count:.0f}", f"{figures['idd_macro_final_ma']:.3f}"))
    lines = [f".. Generated by doc/plot_datasheet.py charge from {run}; do not edit.", ""] + rst_table(rows)
    with open(output, "w") as handle:
        handle.write("\n".join(lines))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv[:1] == ["charge"]:
        parser = argparse.ArgumentParser(description="Least CHARGE_CYCLES table from a charge_count run")
        parser.add_argument("run", help="signoff's folder of the run, e.g. build/charge_count")
        parser.add_argument("output", help="folder for the table")
        args = parser.parse_args(argv[1:])
        try:
            write_charge(args.run, os.path.join(args.output, "datasheet_charge.rst"))
        except DataError as error:
            print(f"plot_datasheet: {error}", file=sys.stderr)
            return 1
        return 0
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("signoff", help="signoff's folder of the run, e.g. build/signoff/bacwin")
    parser.add_argument("output", help="folder for the PNGs and the tables")
    parser.add_argument("--sweep", default="build/sizing/chi_points.txt", help="the transistor chi sweep's points")
    args = parser.parse_args(argv)
    try:
        values = read_values(os.path.join(args.signoff, "spec", "values.csv"))
        plot_frequency(args.signoff, os.path.join(args.output, "datasheet_frequency.png"))
        plot_chi(args.signoff, args.sweep, os.path.join(args.output, "datasheet_chi.png"))
        plot_wake(args.signoff, os.path.join(args.output, "datasheet_wake.png"))
        plot_low_gain(args.signoff, os.path.join(args.output, "datasheet_low_gain.png"))
        write_table(values, os.path.join(args.output, "datasheet_table.rst"), "spec/values.csv of signoff run")
        write_figures(args.signoff, os.path.join(args.output, "datasheet_figures.rst"), "the benches' run logs")
    except DataError as error:
        print(f"plot_datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
