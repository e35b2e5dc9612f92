"""Recorded run: early against settled VCO frequency, from the operating point and after a code change."""

import argparse
import shlex
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import ngspice_run  # noqa: E402

CELLS = ("wire", "tank_inductor", "vco_core", "varactor", "cap_array", "cml_latch", "quad_divider")
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
TARGET = "record-settling"

# code under test and the code it leaves for and comes back from
CODES = {0: 15, 8: 7, 15: 0}
VTUNE = 0.9

MAX_STEP = 4e-12
EARLY = (4.0e-9, 8.5e-9)        # the window of the tuning and reach benches
SETTLED = (0.4e-6, 0.5e-6)
LEAVE = 0.5e-6                  # code changes to its partner
RETURN = 0.65e-6                # and back
GUARD = 125e-9                  # 4 reference cycles before a search window
AFTER_GUARD = (RETURN + GUARD, RETURN + GUARD + 100e-9)
STOP = 3.0e-6
FINAL = (STOP - 100e-9, STOP)
EDGE = 50e-12

WINDOWS = {"early": EARLY, "settled": SETTLED, "guard": AFTER_GUARD, "final": FINAL}
COLUMNS = {"tank_p": "v(tank_p)", "tank_n": "v(tank_n)"}


# DECK

def bit_source(bit, code, partner):
    """PWL of one code bit through a standard cell's output resistance."""
    level = {False: "0", True: "{vdd}"}
    start, away = bool(code >> bit & 1), bool(partner >> bit & 1)
    points = [(0, start), (LEAVE, start), (LEAVE + EDGE, away), (RETURN, away), (RETURN + EDGE, start)]
    wave = " ".join(f"{time:.4e} {level[value]}" for time, value in points)
    return [f"vbit{bit} drive{bit} 0 pwl({wave})", f"rbit{bit} drive{bit} b{bit} 1k"]


def deck(corner, code):
    partner = CODES[code]
    control = ["set num_threads=1", f"save {' '.join(COLUMNS.values())}",
               f"tran 2p {STOP:.6e} {EARLY[0] - 0.5e-9:.6e} {MAX_STEP:.1e}", "set run = $curplot"]
    for name, (start, stop) in WINDOWS.items():
        control += ngspice_run.window_commands(name, start, stop, COLUMNS)
    control.append("quit")
    bits = [line for bit in range(4) for line in bit_source(bit, code, partner)]
    return ngspice_run.kicked_tank_deck(f"VCO settling at code {code}, {corner}", corner, CELLS, VTUNE,
                                        bits, ("b0", "b1", "b2", "b3"), control)


# MEASURES

def simulate(corner, code, folder):
    folder = Path(folder) / f"{corner}_code{code}"
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / "settling.sp"
    deck_path.write_text(deck(corner, code))
    seconds = ngspice_run.run(deck_path, folder / "settling.log")
    result = {"cpu_seconds": seconds}
    for name, (start, stop) in WINDOWS.items():
        time, waves = ngspice_run.window(folder, name, list(COLUMNS), start, stop, MAX_STEP)
        result[name] = measure.frequency(time, waves["tank_p"] - waves["tank_n"])
    return result


def errors_mhz(result):
    return {"early": (result["early"] - result["final"]) / 1e6,
            "settled": (result["settled"] - result["final"]) / 1e6,
            "guard": (result["guard"] - result["final"]) / 1e6}


# RECORD

def ns(seconds):
    return f"{seconds * 1e9:g} ns"


def write_record(path, results, errors, command):
    lines = [
        "# VCO settling", "",
        "We simulated vco_core, varactor, cap_array and quad_divider from the netlists of their drawn layout "
        "(make layout) and tank_inductor from its schematic, with 20 fF on each divider output for the buffers' inputs, at vtune "
        f"{VTUNE:g} V. The tail and divider currents are 50 uA sources and the code bits come through 1 kohm "
        f"with {EDGE * 1e12:g} ps edges. Each run starts from the operating point with a 50 fC kick at the code "
        f"under test, leaves it for its partner code at {ns(LEAVE)} and comes back at {ns(RETURN)}. It lasts "
        f"{ns(STOP)} with a {MAX_STEP * 1e12:g} ps maximum step, made by `make {TARGET}` (`{command}`).", "",
        "The early frequency is read as the tuning and reach benches read it, "
        f"{ns(EARLY[0])} to {ns(EARLY[1])} after the start, and compared with the frequency at the end of the run, "
        f"{ns(FINAL[0])} to {ns(FINAL[1])}, by which time the tail-bias filter (time constant "
        f"0.4 to 0.6 us) is within about 1 percent of its final value. The reading at {ns(SETTLED[0])} to {ns(SETTLED[1])}, before the code leaves, is given "
        f"against the end too. After the code comes back, the frequency in the 100 ns after the "
        f"{ns(GUARD)} guard is compared with the end of the run. Frequencies are at the VCO, from rising zero "
        "crossings of tank_p minus tank_n over whole cycles.", "",
        "| Corner | Code | Partner | f early (GHz) | f end (GHz) | Early minus end (MHz) "
        "| At 0.4 us minus end (MHz) | After guard minus end (MHz) | CPU (min) |",
        "|---|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        for code, partner in CODES.items():
            result = results.get((corner, code))
            if result is None:
                lines.append(f"| {corner} | {code} | {partner} | | | | | | failed to run |")
                continue
            error = errors_mhz(result)
            lines.append(f"| {corner} | {code} | {partner} | {result['early'] / 1e9:.5f} "
                         f"| {result['final'] / 1e9:.5f} | {error['early']:+.2f} | {error['settled']:+.2f} "
                         f"| {error['guard']:+.2f} | {result['cpu_seconds'] / 60:.1f} |")
    lines.append("")
    if results:
        bound = max(abs(errors_mhz(result)["early"]) for result in results.values())
        guard = max(abs(errors_mhz(result)["guard"]) for result in results.values())
        lines += [f"The largest early error is {bound:.2f} MHz and the largest error after the guard is "
                  f"{guard:.2f} MHz, over the runs above.", ""]
    if errors:
        lines += ["## Failures", ""] + [f"- {corner} code {code}: {message}"
                                         for (corner, code), message in errors.items()] + [""]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines))


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--out", required=True)
    parser.add_argument("--work", default=str(ngspice_run.ROOT / "build" / "records" / "settling"))
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), choices=CORNERS)
    parser.add_argument("--codes", nargs="+", type=int, default=list(CODES), choices=list(CODES))
    args = parser.parse_args()
    command = shlex.join(["python3", "tools/record_settling.py", *sys.argv[1:]])

    runs = [(corner, code) for corner in args.corners for code in args.codes]
    results, errors = ngspice_run.run_in_parallel(lambda run: simulate(*run, args.work), runs, args.jobs,
                                                  lambda run: f"{run[0]} code {run[1]}")
    for corner in CORNERS:
        for code in CODES:
            if (corner, code) not in runs:
                errors[(corner, code)] = "not run"

    write_record(args.out, results, errors, command)
    print(f"wrote {args.out}")
    if errors:
        sys.exit(1)


if __name__ == "__main__":
    main()
