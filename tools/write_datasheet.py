"""Writes doc/datasheet.md from a sign-off run, the recorded runs and the datasheet's own runs."""

import argparse
import collections
import csv
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TEMPLATE = ROOT / "doc" / "datasheet.template.md"

# Where a bench's figures come from
SOURCE = {
    "logic": "RTL",
    "flow": "routed netlist",
    "model": "model and extracted tank",
    "calibration": "model",
}
TRANSISTORS = "extracted tank, schematic rest"

# Rows whose figure comes from another source than the rest of their bench
ROW_SOURCE = {
    "count_agreement": "extracted tank and model",
    "count_agreement_fraction": "extracted tank and model",
    "array_span": "model",
    "calibration_circuit_hold_voltage": "extracted tank at the model's code",
    "calibration_circuit_reach": "extracted tank at the model's code",
}


# READING

def figure_lines(path):
    """Figures printed as 'name = number' in a run log."""
    found = {}
    if path.is_file():
        for name, value in re.findall(r"^(\w+)\s*=\s*(-?[\d.]+(?:[eE][-+]?\d+)?)\s*$", path.read_text(), re.MULTILINE):
            found[name] = float(value)
    return found


def values(run):
    table = collections.defaultdict(list)
    path = run / "spec" / "values.csv"
    if not path.is_file():
        sys.exit(f"{path}: no values; give the build/signoff/NAME folder of a sign-off run")
    for row in csv.DictReader(open(path)):
        table[row["row"]].append((row["where"], float(row["value"]), row["unit"]))
    return table


def rows(config):
    """Sign-off rows in their order, with limits, from the configuration and its include."""
    with open(ROOT / config, "rb") as handle:
        own = tomllib.load(handle)
    with open(ROOT / own["include"], "rb") as handle:
        locked = tomllib.load(handle)
    return locked.get("spec", []) + own.get("spec", [])


def statuses(run):
    report = json.loads((run / "report.json").read_text())
    items = report["checks"]["spec"]["items"]
    return report["verdict"], {item["name"]: item for item in items}


def pending():
    reasons = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip():
            key, _, reason = line.partition(" ")
            reasons[key] = reason.strip()
    return reasons


# FORMATTING

def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - int(np.floor(np.log10(abs(value)))))
    return f"{value:.{min(digits, 4)}f}"


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{number(row['min'])} to {number(row['max'])}{unit}"
    if "min" in row:
        return f"at least {number(row['min'])}{unit}"
    return f"at most {number(row['max'])}{unit}"


def worst(row, found):
    """The value nearest its limit, with where it was taken and its margin."""
    best = None
    for where, value, _ in found:
        margins = []
        if "min" in row:
            margins.append(value - row["min"])
        if "max" in row:
            margins.append(row["max"] - value)
        margin = min(margins)
        if best is None or margin < best[2]:
            best = (where, value, margin)
    return best


def row_table(config, run):
    table = values(run)
    _, status = statuses(run)
    open_rows = pending()
    lines = ["| Row | Limit | Worst | At | Margin | From | Status |", "|---|---|---|---|---|---|---|"]
    for row in rows(config):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        source = ROW_SOURCE.get(name, SOURCE.get(bench, TRANSISTORS))
        key = f"lo:spec:{name}"
        if name not in table:
            reason = open_rows.get(key, "no figure")
            lines.append(f"| {name} | {limit_text(row)} | | | | {source} | open: {reason} |")
            continue
        where, value, margin = worst(row, table[name])
        state = status.get(name, {}).get("status", "")
        state = "stretch" if row.get("stretch") else {"pass": "met", "fail": "missed"}.get(state, state)
        if key in open_rows:
            state = f"open: {open_rows[key]}"
        lines.append(f"| {name} | {limit_text(row)} | {number(value)} | {where} | {number(margin)} | {source} | {state} |")
    return "\n".join(lines)


def corner_table(run, names):
    """One figure a corner for rows judged at every corner."""
    table = values(run)
    lines = ["| Row | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    for name in names:
        cells = []
        for corner in CORNERS:
            found = [value for where, value, _ in table.get(name, []) if where.split(" ")[0] == corner]
            cells.append(", ".join(number(value) for value in found))
        unit = table[name][0][2] if table.get(name) else ""
        lines.append(f"| {name}{f' ({unit})' if unit else ''} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def phase_noise_table(run):
    lines = ["| Corner | Code | vtune (V) | Amplitude (V) | Tank Q | KVCO at the VCO (MHz/V) | Tank term (dBc/Hz) "
             "| FM term (dBc/Hz) | Total (dBc/Hz) |", "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        folder = run / "spec" / "phase_noise" / corner
        figures = {**figure_lines(folder / "run.log"), **figure_lines(folder / "post.log")}
        needed = ("pn_code", "pn_vtune_v", "pn_amplitude_v", "pn_q_tank", "pn_kvco_hz_per_v", "pn_tank_dbc",
                  "pn_fm_dbc", "pn_1mhz_dbc")
        if any(name not in figures for name in needed):
            sys.exit(f"{folder}: phase-noise figures missing")
        lines.append(f"| {corner} | {figures['pn_code']:.0f} | {figures['pn_vtune_v']:.3f} "
                     f"| {figures['pn_amplitude_v']:.3f} | {figures['pn_q_tank']:.2f} "
                     f"| {figures['pn_kvco_hz_per_v'] / 1e6:.0f} | {figures['pn_tank_dbc']:.1f} "
                     f"| {figures['pn_fm_dbc']:.1f} | {figures['pn_1mhz_dbc']:.1f} |")
    return "\n".join(lines)


def phase_noise_with_inputs(run):
    """The worst phase-noise estimate with the four inputs' FM terms at their noise limits added."""
    inputs = [-110.0] * 4
    worst = None
    for corner in CORNERS:
        folder = run / "spec" / "phase_noise" / corner
        figures = figure_lines(folder / "post.log") | figure_lines(folder / "run.log")
        if "pn_1mhz_dbc" not in figures:
            sys.exit(f"{folder}: phase-noise figures missing")
        if worst is None or figures["pn_1mhz_dbc"] > worst[1]:
            worst = (corner, figures["pn_1mhz_dbc"])
    added = 10 * np.log10(sum(10 ** (term / 10) for term in inputs))
    total = 10 * np.log10(10 ** (worst[1] / 10) + 10 ** (added / 10))
    return (f"the four FM terms add {added:.1f} dBc/Hz to the phase-noise estimate, so the worst estimate of "
            f"the table below ({worst[1]:.1f} dBc/Hz at {worst[0]}) becomes {total:.1f} dBc/Hz")


def tuning_port_table(run):
    lines = ["| Corner | Port C at 0.9 V (pF) | Port C at 1.3 V (pF) | Series R at 1.3 V (kohm) "
             "| 90 percent settling, 0.9 and 1.3 V (ns) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        low = figure_lines(run / "spec" / "tuning_port" / f"{corner}_vstep_0.9" / "run.log")
        high = figure_lines(run / "spec" / "tuning_port" / f"{corner}_vstep_1.3" / "run.log")
        if not all(name in figures for figures in (low, high) for name in ("port_c_pf", "settle_ns", "port_r_ohm")):
            sys.exit(f"{run}: tuning-port figures missing at {corner}")
        lines.append(f"| {corner} | {low['port_c_pf']:.2f} | {high['port_c_pf']:.2f} | {high['port_r_ohm'] / 1e3:.2f} "
                     f"| {low['settle_ns']:.1f}, {high['settle_ns']:.1f} |")
    return "\n".join(lines)


def macro_table(run):
    names = ("f_i_ghz", "count", "count_model", "count_fraction_transistor", "count_fraction_model", "supply_mw")
    lines = ["| Corner | f_I at code 8, 0.9 V (GHz) | Count over 4 reference cycles, transistors and model "
             "| clk_div periods in the window, transistors and model | Supply power (mW) |", "|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = figure_lines(run / "spec" / "macro" / corner / "command.log")
        if any(name not in figures for name in names):
            sys.exit(f"{run}: macro figures missing at {corner}")
        lines.append(f"| {corner} | {figures['f_i_ghz']:.4f} | {figures['count']:.0f}, {figures['count_model']:.0f} "
                     f"| {figures['count_fraction_transistor']:.3f}, {figures['count_fraction_model']:.3f} "
                     f"| {figures['supply_mw']:.2f} |")
    return "\n".join(lines)


def power_down_table(run):
    """Analog power-down current at every corner and at ff, 1.98 V, 105 C, and the logic's share from the flow."""
    lines = ["| Corner | Analog, ibias present (uA) | Analog, ibias stopped (uA) | Added by a present ibias (uA) |",
             "|---|---|---|---|"]
    places = [(corner, corner) for corner in CORNERS] + [("ff, 1.98 V, 105 C", "ff_cold_temp_105_vdd_1.98")]
    for label, folder in places:
        figures = figure_lines(run / "spec" / "power_down" / folder / "command.log")
        if any(name not in figures for name in ("supply_present_ua", "supply_stopped_ua", "ibias_added_ua")):
            sys.exit(f"{run}: power-down figures missing at {label}")
        lines.append(f"| {label} | {figures['supply_present_ua']:.4f} | {figures['supply_stopped_ua']:.4f} "
                     f"| {figures['ibias_added_ua']:.4f} |")
    logs = sorted((run / "spec" / "flow").glob("*/command.log"))
    if len(logs) != 1:
        sys.exit(f"{run}: expected one flow log, found {len(logs)}")
    flow = figure_lines(logs[0])
    lines += ["", "| Liberty corner | Logic leakage (uA) | Clock gate on clk_ref (uA) | Logic total (uA) |",
              "|---|---|---|---|"]
    for label, corner in (("tt, 1.80 V, 25 C", "typical"), ("ff, 1.95 V, 100 C", "fast_hot")):
        names = [f"powerdown_logic_{corner}_{part}" for part in ("leakage_ua", "clock_gate_ua", "ua")]
        if any(name not in flow for name in names):
            sys.exit(f"{run}: logic power-down figures missing at {corner}")
        lines.append(f"| {label} | " + " | ".join(f"{flow[name]:.4f}" for name in names) + " |")
    return "\n".join(lines)


def wake_up_table(run, crossings):
    names = ("f_first_window_ghz", "f_settled_ghz", "first_window_count_error", "powered_down_rail_distance_v",
             "wake_up_searches_again")
    lines = ["| Corner | Tank at the first window (GHz) | Tank settled (GHz) | Count error | Farthest net from a rail "
             "in power-down (V) | Counts again after wake-up |", "|---|---|---|---|---|---|"]
    for label, path in (("ss_cold", run / "spec" / "wake_up" / "ss_cold" / "command.log"),
                        ("sf, 1.62 V, 105 C", crossings / "spec" / "wake_up" / "sf_1v62_hot" / "command.log")):
        figures = figure_lines(path)
        if any(name not in figures for name in names):
            sys.exit(f"{path}: wake-up figures missing")
        lines.append(f"| {label} | {figures['f_first_window_ghz']:.6f} | {figures['f_settled_ghz']:.6f} "
                     f"| {figures['first_window_count_error']:.4f} | {figures['powered_down_rail_distance_v']:.4f} "
                     f"| {'yes' if figures['wake_up_searches_again'] == 1 else 'no'} |")
    return "\n".join(lines)


def blocks_table(root):
    """Each drawn block's own row from its configuration's run, every corner."""
    lines = ["| Block | Row | Figures (corner and condition) |", "|---|---|---|"]
    configs = sorted(path for path in (ROOT / "signoff").glob("*.toml")
                     if path.stem not in ("lo", "crossings") and not path.stem.endswith(".limits"))
    for config in configs:
        table = values(root / config.stem)
        for name, found in table.items():
            cells = "; ".join(f"{where} {number(value)}{' ' + unit if unit else ''}" for where, value, unit in found)
            lines.append(f"| {config.stem} | {name} | {cells} |")
    return "\n".join(lines)


def stress_table(run):
    names = ("core_peak_v", "buffer_peak_v", "unit_peak_v", "varactor_peak_v", "divider_peak_v", "varactor_body_v")
    lines = ["| Corner | Core | Bit buffers | Array units | Varactor and follower | Divider input "
             "| Varactor gate to n-well |", "|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        figures = figure_lines(run / "spec" / "stress" / corner / "run.log")
        if any(name not in figures for name in names):
            sys.exit(f"{run}: stress figures missing at {corner}")
        lines.append(f"| {corner} | " + " | ".join(f"{figures[name]:.3f}" for name in names) + " |")
    return "\n".join(lines)


def crossing_table(run):
    table = values(run)
    lines = ["| Row | Crossing | Value |", "|---|---|---|"]
    for name, found in table.items():
        for where, value, unit in found:
            lines.append(f"| {name} | {where} | {number(value)} {unit} |")
    return "\n".join(lines)


def kvco_table():
    lines = ["| Code | " + " | ".join(f"{corner} mean, peak" for corner in CORNERS) + " |",
             "|---" * (len(CORNERS) + 1) + "|"]
    curves = {}
    for corner in CORNERS:
        path = ROOT / "build" / "datasheet" / f"tuning_{corner}.csv"
        if not path.is_file():
            sys.exit(f"{path}: no tuning curves; make datasheet runs tools/datasheet.py first")
        points = collections.defaultdict(list)
        for row in csv.reader(line for line in open(path) if not line.startswith("#")):
            if row[0] != "code":
                points[int(row[0])].append((float(row[1]), float(row[2])))
        curves[corner] = points
    for code in range(16):
        cells = []
        for corner in CORNERS:
            voltages, frequencies = zip(*sorted(curves[corner][code]))
            slopes = -np.diff(frequencies) / np.diff(voltages) / 1e6
            mean = (frequencies[0] - frequencies[-1]) / (voltages[-1] - voltages[0]) / 1e6
            cells.append(f"{mean:.0f}, {slopes.max():.0f}")
        lines.append(f"| {code} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def power_table():
    path = ROOT / "build" / "datasheet" / "power_tt.csv"
    if not path.is_file():
        sys.exit(f"{path}: no block power; make datasheet runs tools/block_power.py first")
    entries = list(csv.DictReader(line for line in open(path) if not line.startswith("#")))
    names = {"core": "vco_core and tank", "bias": "bias", "mux": "vctrl_mux", "var": "varactor follower",
             "array": "cap_array bit buffers", "qdiv": "quad_divider", "bufi": "lo_buffer I", "bufq": "lo_buffer Q",
             "div2": "cml_divider and its dummy", "c2c": "cml_to_cmos", "tspc": "divide-by-4"}
    lines = ["| Block | Current (mA) | Power (mW) |", "|---|---|---|"]
    total = 0.0
    for entry in entries:
        current, power = abs(float(entry["current_ma"])), abs(float(entry["power_mw"]))
        total += float(entry["power_mw"])
        lines.append(f"| {names.get(entry['block'], entry['block'])} | {current:.3f} | {power:.2f} |")
    lines.append(f"| total | | {total:.2f} |")
    return "\n".join(lines)


def mismatch(path, plot):
    text = path.read_text()
    summary = dict(re.findall(r"^\| (Mean \(deg\)|Sigma \(deg\)|Worst sample \(deg\)|Samples read) \| ([^|]+) \|",
                              text, re.MULTILINE))
    bins = re.findall(r"^\| ([+-]\d+\.\d) to ([+-]\d+\.\d) \| (\d+) \|", text, re.MULTILINE)
    commit = re.search(r"on commit (\w+)", text)
    if len(summary) != 4 or not bins or not commit:
        sys.exit(f"{path}: the record could not be read")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    low = np.array([float(a) for a, _, _ in bins])
    counts = np.array([int(c) for _, _, c in bins])
    figure, axis = plt.subplots(figsize=(6, 3))
    axis.bar(low + 0.25, counts, width=0.45)
    axis.set_xlabel("I/Q phase error (deg)")
    axis.set_ylabel("samples")
    axis.set_title(f"I/Q error over mismatch, {summary['Samples read'].split()[0]} samples, tt")
    figure.tight_layout()
    figure.savefig(plot, dpi=90)
    plt.close(figure)
    return (f"{summary['Samples read'].strip()} samples at tt (`{path.relative_to(ROOT)}`, commit {commit.group(1)}): "
            f"mean {summary['Mean (deg)'].strip()} deg, sigma {summary['Sigma (deg)'].strip()} deg, "
            f"worst {summary['Worst sample (deg)'].strip()}.")


def model_table(run):
    names = (("freq_error_pct", "code 8, 0.9 V"), ("freq_error_code0_pct", "code 0, 0.9 V"),
             ("freq_error_code15_pct", "code 15, 0.9 V"), ("freq_error_0v4_pct", "code 8, 0.4 V"),
             ("freq_error_1v1_pct", "code 8, 1.1 V"), ("freq_error_1v4_pct", "code 8, 1.4 V"))
    lines = ["| Point | " + " | ".join(CORNERS) + " |", "|---" * (len(CORNERS) + 1) + "|"]
    figures = {corner: figure_lines(run / "spec" / "model" / corner / "command.log") for corner in CORNERS}
    for name, point in names:
        if any(name not in figures[corner] for corner in CORNERS):
            sys.exit(f"{run}: model figure {name} missing")
        lines.append(f"| {point} | " + " | ".join(f"{figures[corner][name]:+.2f}" for corner in CORNERS) + " |")
    return "\n".join(lines)


def calibration_table(run):
    lines = ["| Corner | Target (GHz) | Code kept | Search (us) | Margin (MHz) | Above target at 0.9 V, model and circuit (MHz) "
             "| Below target at 1.4 V, model and circuit (MHz) | Room for drift, every channel (MHz) "
             "| Restart in the bias wait | Restart mid-search |", "|---|---|---|---|---|---|---|---|---|---|"]
    folders = sorted((run / "spec" / "calibration").glob("*_target_*"))
    if not folders:
        sys.exit(f"{run}: no calibration runs")
    for corner in CORNERS:
        for folder in [f for f in folders if f.name.startswith(corner + "_target_")]:
            figures = figure_lines(folder / "command.log")
            needed = ("code", "search_us", "margin_mhz", "restart_bias_ok", "restart_search_ok", "model_above_target_mhz",
                      "circuit_above_target_mhz", "model_below_target_mhz", "circuit_below_target_mhz", "drift_room_mhz")
            if any(name not in figures for name in needed):
                sys.exit(f"{folder}: calibration figures missing")
            target = float(folder.name.split("_target_")[1]) / 1e9
            lines.append(f"| {corner} | {target:.3f} | {figures['code']:.0f} | {figures['search_us']:.3f} "
                         f"| {figures['margin_mhz']:.2f} "
                         f"| {figures['model_above_target_mhz']:.1f}, {figures['circuit_above_target_mhz']:.1f} "
                         f"| {figures['model_below_target_mhz']:.1f}, {figures['circuit_below_target_mhz']:.1f} "
                         f"| {figures['drift_room_mhz']:.1f} "
                         f"| {'ends right' if figures['restart_bias_ok'] == 1 else 'wrong'} "
                         f"| {'ends right' if figures['restart_search_ok'] == 1 else 'wrong'} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--run", default=str(ROOT / "build" / "signoff"),
                        help="build/signoff of a clean-clone sign-off run")
    parser.add_argument("--commit", default=None, help="commit of that run (default: this checkout's HEAD)")
    parser.add_argument("--out", default=str(ROOT / "doc" / "datasheet.md"))
    args = parser.parse_args()

    run = Path(args.run)
    commit = args.commit or subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT,
                                           capture_output=True, text=True).stdout.strip()
    verdict, _ = statuses(run / "lo")
    fields = {
        "COMMIT": commit,
        "VERDICT": verdict,
        "ROWS": row_table("signoff/lo.toml", run / "lo"),
        "CORNERS": corner_table(run / "lo", ("band_2g400", "band_2g4835", "tuning_monotonic", "iq_error",
                                             "phase_noise", "macro_corners", "varactor_reach", "device_stress",
                                             "counter_chain_stress", "varactor_oxide", "tuning_port_settling")),
        "KVCO": kvco_table(),
        "PORT": tuning_port_table(run / "lo"),
        "NOISE": phase_noise_table(run / "lo"),
        "NOISE_INPUTS": phase_noise_with_inputs(run / "lo"),
        "MACRO": macro_table(run / "lo"),
        "MODEL": model_table(run / "lo"),
        "CALIBRATION": calibration_table(run / "lo"),
        "POWER": power_table(),
        "POWER_DOWN": power_down_table(run / "lo"),
        "WAKE_UP": wake_up_table(run / "lo", run / "crossings"),
        "BLOCKS": blocks_table(run),
        "STRESS": stress_table(run / "lo"),
        "CROSSINGS": crossing_table(run / "crossings"),
        "MISMATCH": mismatch(ROOT / "runs" / "iq_mismatch_300.md", ROOT / "doc" / "plots" / "iq_mismatch_300.png"),
    }
    text = TEMPLATE.read_text()
    for key, value in fields.items():
        text = text.replace("{{" + key + "}}", value)
    left = re.findall(r"\{\{\w+\}\}", text)
    if left:
        sys.exit(f"{TEMPLATE}: no value for {', '.join(left)}")
    Path(args.out).write_text(text)
    print(f"wrote {args.out}")


if __name__ == "__main__":
    main()
