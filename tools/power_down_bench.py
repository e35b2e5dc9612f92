"""Power-down bench: supply current of the whole macro with en low and clk_ref running, ibias present and then stopped."""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration  # noqa: E402
import macro_bench  # noqa: E402
import tank_model  # noqa: E402
from tank_model import BenchError, Runner, echoed  # noqa: E402

# TIMING
# en falls at 20 ns. ibias stops at 3 us, and each current is read in the last
# microsecond before a change, against the microsecond before it.
ENABLE_FALL = 20e-9
IBIAS_STOP = 3e-6
STOP = 6e-6
WINDOWS = {"present": (2e-6, 3e-6), "stopped": (5e-6, 6e-6)}
EARLIER = {"present": (1e-6, 2e-6), "stopped": (4e-6, 5e-6)}
IBIAS = 50e-6

# Leakage-held nodes approach their level slowly, so the current may still fall: the last reading is
# then an upper bound. A current that rose over the last microsecond by more than this fails.
SETTLED_FRACTION = 0.05
SETTLED_FLOOR = 2e-9     # A


def deck():
    reference = "\n".join([
        "* The reference current has a supply of its own, so that vsupply reads the macro alone.",
        "vreference reference 0 {vdd}",
        f"iref reference ibias pwl(0 {IBIAS:g} {IBIAS_STOP:.6e} {IBIAS:g} {IBIAS_STOP + 10e-9:.6e} 0)",
    ])
    enable = f"ven en_source 0 pwl(0 {{vdd}} {ENABLE_FALL:.6e} {{vdd}} {ENABLE_FALL + 1e-9:.6e} 0)"
    body = macro_bench.macro_lines(reference, enable) + f"""

* The macro starts awake from its operating point, so every node has to discharge.
.tran 1n {STOP:.6e}
.save i(vsupply) i(vreference) v(en)"""
    control = ["run"]
    for name, window in (WINDOWS | {f"{k}_earlier": v for k, v in EARLIER.items()}).items():
        control += [f"let {name}_current = 1",
                    f"meas tran {name}_current avg i(vsupply) from={window[0]:.6e} to={window[1]:.6e}",
                    f"echo \"{name}_current = $&{name}_current\""]
    control += ["let reference_current = 1",
                f"meas tran reference_current avg i(vreference) from={WINDOWS['present'][0]:.6e} "
                f"to={WINDOWS['present'][1]:.6e}",
                "echo \"reference_current = $&reference_current\""]
    return body, control


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    if not calibration.COSIM.is_file():
        raise BenchError(f"{calibration.COSIM} is missing (make cosim)")
    runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    body, control = deck()
    text = runner.run("power_down", "Whole LO macro with en low and clk_ref running, ibias present then stopped",
                      body, control)

    # vsupply's current flows out of its positive node, so the macro's draw reads negative.
    current = {}
    for name in list(WINDOWS) + [f"{name}_earlier" for name in WINDOWS]:
        value = echoed(text, f"{name}_current")[-1]
        if value > 0:
            raise BenchError(f"{name}: supply current {value:.3e} A flows into vdd, or its measure failed")
        current[name] = -value
    for name in WINDOWS:
        later, earlier = current[name], current[f"{name}_earlier"]
        if later - earlier > max(SETTLED_FRACTION * earlier, SETTLED_FLOOR):
            raise BenchError(f"ibias {name}: supply current {earlier * 1e6:.4f} then {later * 1e6:.4f} uA, "
                             "the nodes have not discharged")
    reference = -echoed(text, "reference_current")[-1]
    if not 0.9 * IBIAS < reference < 1.1 * IBIAS:
        raise BenchError(f"ibias pin takes {reference * 1e6:.3f} uA, not the {IBIAS * 1e6:g} uA of its source")

    print(f"supply_present_ua = {current['present'] * 1e6:.5f}")
    print(f"supply_stopped_ua = {current['stopped'] * 1e6:.5f}")
    print(f"supply_ua = {max(current['present'], current['stopped']) * 1e6:.5f}")
    print(f"ibias_added_ua = {(current['present'] - current['stopped']) * 1e6:.5f}")
    print(f"ibias_pin_ua = {reference * 1e6:.4f}")
    print(f"bench_cpu_s = {runner.seconds:.1f}")


if __name__ == "__main__":
    tank_model.run_bench(main, "power-down bench")
