"""Macro bench: the whole macro on transistors and the tank model, each counting clk_div at code 8 over 4 reference cycles."""

import concurrent.futures
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import calibration  # noqa: E402
import iq_post  # noqa: E402
import measure  # noqa: E402
import tank_model  # noqa: E402
from tank_model import BenchError, Runner, echoed  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent

QUADRATURE = (410e-9, 440e-9)     # s, I/Q read after the count, as the supply power
MODEL_STOP = 420e-9               # s, past cal_done of the first window
MODEL_STEP = 2e-12                # max step of the model run, as in the calibration searches

# Override on, code 8, short window, no target: clk_ref, rst_n, cal_start, override_en, window_short, code_override 0 to 3
OVERRIDE = ["clk_ref", "rst_n", "low", "vdd", "vdd", "low", "low", "low", "vdd", "vdd"]
LOGIC_OUTPUTS = " ".join(f"o{bit}" for bit in range(17))


# TRANSISTORS

def macro_lines(reference, enable):
    """The macro with its logic, inputs and loads; reference and enable are the lines of the ibias and en sources."""
    return f"""\
.include {ROOT}/cells/lo_analog.spice

* SUPPLY AND BIAS
vsupply vdd 0 {{vdd}}
vlow low 0 0
{reference}

* TANK
xinductor tank_p tank_n vdd tank_inductor

* CONTROL INPUTS
* The loop filter and the reference are driven through their own output resistance.
vloop loop 0 0.9
rloop loop vctrl 10k
vcal cal 0 0.9
rcal cal vref_cal 1k

* REFERENCE CLOCK
* 32 MHz with 50 ps edges through 50 ohm; the first rising edge is at 2 ns.
vclk clk_source 0 pulse(0 {{vdd}} 2n 50p 50p 15.575n 31.25n)
rclk clk_source clk_ref 50
cclk clk_ref 0 5f

* RESET
vrst rst_source 0 pwl(0 0 1n 0 1.05n {{vdd}})
rrst rst_source rst_n 50

* ENABLE
{enable}
ren en_source en 50

* MACRO
xlo vdd 0 en ibias tank_p tank_n vctrl vref_cal hold code0 code1 code2 code3
+ i_p i_n q_p q_n clk_div lo_analog

* MIXER LOADS
cload_i_p i_p 0 100f
cload_i_n i_n 0 100f
cload_q_p q_p 0 100f
cload_q_n q_n 0 100f

* LOGIC
* Inputs: override on, code 8, short window, target 0. The counter clock is
* the TSPC output with a standard-cell pin load.
ccounter clk_div 0 2f
aadc [clk_ref clk_div rst_n low vdd vdd low low low vdd en] [d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10] to_digital
aadc_target [low low low low low low low low low low low] [t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10] to_digital
* d_cosim lists each vector from its MSB: din[21] first, dout[16] first.
asearch [d10 t10 t9 t8 t7 t6 t5 t4 t3 t2 t1 t0 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0]
+ [o16 o15 o14 o13 o12 o11 o10 o9 o8 o7 o6 o5 o4 o3 o2 o1 o0] search_model
adac [o0 o1 o2 o3 o4 o5 o6 o7 o8 o9 o10 o11 o12 o13 o14 o15 o16]
+ [code0_out code1_out code2_out code3_out hold_out done cal_error n0 n1 n2 n3 n4 n5 n6 n7 n8 n9] to_analog
.model to_digital adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=1p fall_delay=1p
.model to_analog dac_bridge out_low=0 out_high={{vdd}} t_rise=50p t_fall=50p
.model search_model d_cosim simulation="{calibration.COSIM}"

* Logic outputs drive the macro through a standard cell's output resistance.
rcode0 code0_out code0 1k
rcode1 code1_out code1 1k
rcode2 code2_out code2 1k
rcode3 code3_out code3 1k
rhold hold_out hold 1k"""


def transistor_deck():
    body = macro_lines("iref vdd ibias 50u", "ven en_source 0 {vdd}") + """

* START
* A 50 mV kick on the tank starts the oscillation deterministically, and the
* dividers start from a set state.
.ic v(tank_p)={vdd+0.05} v(tank_n)={vdd-0.05}
+ v(xlo.ip)={vdd} v(xlo.in)={vdd-0.75} v(xlo.qp)={vdd} v(xlo.qn)={vdd-0.75}
+ v(xlo.half_p)={vdd} v(xlo.half_n)={vdd-0.75}

* Saved from 150 ns, because the logic's events before the start of the saved
* data are lost too, and the count window opens at 190 ns.
.tran 2p 440n 150n 4p
.save v(i_p) v(i_n) v(q_p) v(q_n) v(done) v(code0) v(code1) v(code2) v(code3)
+ v(n0) v(n1) v(n2) v(n3) v(n4) v(n5) v(n6) v(n7) v(n8) v(n9) i(vsupply) v(vdd) v(tank_p) v(tank_n)

* Supply power over the 20 ns after the window has closed and the count is read.
.meas tran supply_current avg i(vsupply) from=420n to=440n"""
    control = """\
run
let done_level = -1
meas tran done_level find v(done) at=440n
let last = length(time) - 1
let count = 0
let weight = 1
foreach bit n0 n1 n2 n3 n4 n5 n6 n7 n8 n9
  let level = v($bit)
  let count = count + weight * (level[last] gt 0.9)
  let weight = weight * 2
end
let code = 0
let weight = 1
foreach bit code0 code1 code2 code3
  let level = v($bit)
  let code = code + weight * (level[last] gt 0.9)
  let weight = weight * 2
end
if done_level > 0.9
  echo "count = $&count"
  echo "code = $&code"
else
  echo "the count window did not close"
end
let supply_current = 0
let supply_voltage = 0
meas tran supply_current avg i(vsupply) from=420n to=440n
meas tran supply_voltage avg v(vdd) from=420n to=440n
echo "done_level = $&done_level"
echo "supply_current = $&supply_current"
echo "supply_voltage = $&supply_voltage"
if supply_current < 0
  let supply_mw = -supply_current * supply_voltage * 1e3
  echo "supply_mw = $&supply_mw"
end
linearize v(i_p) v(i_n) v(q_p) v(q_n)
wrdata macro_iq.txt v(i_p) v(i_n) v(q_p) v(q_n)
* The logic's own clocks and outputs, as events
eprint d0 d1 > transistors_clocks.txt
eprint {outputs} > transistors_logic.txt""".format(outputs=LOGIC_OUTPUTS)
    return body, control.split("\n")


def transistor_run(runner):
    body, control = transistor_deck()
    text = runner.run("transistors", "Whole LO macro on transistors with the band-search logic, override code 8, 4-cycle window",
                      body, control)
    if echoed(text, "done_level")[-1] < 0.9:
        raise BenchError("transistors: the count window did not close")
    figures = {name: echoed(text, name)[-1] for name in ("count", "code", "done_level", "supply_current", "supply_voltage", "supply_mw")}
    error, frequency = iq_post.quadrature(runner.folder / "macro_iq.txt", *QUADRATURE)
    figures |= {"iq_error_deg": error, "f_i_ghz": frequency / 1e9}
    return figures, counted_window(runner.folder, "transistors")


# MODEL

def model_run(runner):
    values, _ = tank_model.characterise(runner)
    body = [
        "* SUPPLY", "vsupply vdd 0 {vdd}", "vground vss 0 0", "",
        "* REFERENCE AND RESET",
        *calibration.reference_clock(),
        "vreset rst_n 0 pwl(0 0 1n 0 1.05n {vdd})", "",
        "* CONTROL VOLTAGE",
        "* Hold stays low in override, so the mux passes the loop's 0.9 V.",
        "vcontrol vctrl 0 0.9", "",
        *calibration.counted_tank(values, "vctrl"), "",
        *calibration.search_logic(OVERRIDE, ["low"] * 11),
    ]
    control = ["save v(vctrl)", f"tran 1n {MODEL_STOP:.6e} 0 {MODEL_STEP:.3g}",
               "eprint d0 clk_div > model_clocks.txt", f"eprint {LOGIC_OUTPUTS} > model_logic.txt"]
    runner.run("model", "tank model with the band-search logic, override code 8, 4-cycle window", "\n".join(body), control)
    return counted_window(runner.folder, "model")


# COUNT WINDOW

def rising_events(path, columns):
    """Times at which each of `columns` digital nodes printed by eprint goes from 0 to 1."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"{path.name}: no eprint output")
    rises, last = [[] for _ in range(columns)], [None] * columns
    for line in path.read_text(errors="replace").splitlines():
        fields = line.split()
        if len(fields) != columns + 1:
            continue
        try:
            moment = float(fields[0])
        except ValueError:
            continue
        for column, level in enumerate(fields[1:]):
            if level[0] == "1" and last[column] == "0":
                rises[column].append(moment)
            last[column] = level[0]
    if any(not times for times in rises):
        raise BenchError(f"{path.name}: a clock with no rising edge")
    return rises


def counted_window(folder, name):
    """The logic's first count, and clk_div periods inside the window that it counted, from the logic's own events.

    The window is a state bit of the logic and not one of d_cosim's outputs, so it is rebuilt
    from the RTL's timing: in a 4-cycle count it opens on the sixth clk_ref edge before the count
    is latched and closes on the second, and each clk_div edge inside it is counted once
    (after two synchroniser edges). The latch edge is the last clk_ref edge before the count
    output changed, and cal_done must rise one edge later.
    """
    reference, clock = rising_events(folder / f"{name}_clocks.txt", 2)
    rows = calibration.read_events(folder / f"{name}_logic.txt")
    latched = [row for row in rows if row[5] != 0]
    if not latched:
        raise BenchError(f"{name}: the count output never changed from 0")
    moment, code, _, _, _, count = latched[0]
    latch = max(index for index, edge in enumerate(reference) if edge <= moment)
    done = [row[0] for previous, row in zip(rows, rows[1:]) if row[3] and not previous[3]]
    if latch < 6 or latch + 1 >= len(reference) or not done \
            or not reference[latch + 1] <= done[0] < 2 * reference[latch + 1] - reference[latch]:
        raise BenchError(f"{name}: count latched at {moment * 1e9:.3f} ns does not follow the override timing")
    opening, closing = reference[latch - 6], reference[latch - 2]

    fraction = float(measure.fractional_count(opening, closing, clock))
    if abs(count - fraction) >= 1:
        raise BenchError(f"{name}: count {count} against {fraction:.3f} clk_div periods in the rebuilt window")
    return {"count": count, "code": code, "fraction": fraction, "opening": opening, "closing": closing}


# REPORT

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    if not calibration.COSIM.is_file():
        raise BenchError(f"{calibration.COSIM} is missing (make cosim)")
    transistor_runner, model_runner = Runner(folder, header, netlist), Runner(folder, header, netlist)
    started = time.time()

    with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
        transistors = pool.submit(transistor_run, transistor_runner)
        model = model_run(model_runner)
        figures, counted = transistors.result()

    if counted["count"] != figures["count"] or counted["code"] != figures["code"]:
        raise BenchError(f"transistors: count {figures['count']:g} and code {figures['code']:g} at the outputs, "
                         f"{counted['count']} and {counted['code']} from the logic")

    print(f"iq_error_deg = {figures['iq_error_deg']:.4f}")
    print(f"f_i_ghz = {figures['f_i_ghz']:.5f}")
    print(f"supply_mw = {figures['supply_mw']:.4f}")
    print(f"supply_current = {figures['supply_current']:.6e}")
    print(f"supply_voltage = {figures['supply_voltage']:.6f}")
    print(f"done_level = {figures['done_level']:.4f}")
    print(f"code = {counted['code']}")
    print(f"count = {counted['count']}")
    print(f"count_model = {model['count']}")
    print(f"count_error = {counted['count'] - model['count']}")
    print(f"count_fraction_transistor = {counted['fraction']:.4f}")
    print(f"count_fraction_model = {model['fraction']:.4f}")
    print(f"count_fraction_error = {counted['fraction'] - model['fraction']:.4f}")
    for side, window in (("transistors", counted), ("model", model)):
        print(f"# {side}: window {window['opening'] * 1e9:.4f} to {window['closing'] * 1e9:.4f} ns, code {window['code']}")
    print(f"transistor_cpu_s = {transistor_runner.seconds:.1f}")
    print(f"model_cpu_s = {model_runner.seconds:.1f}")
    print(f"bench_cpu_s = {transistor_runner.seconds + model_runner.seconds:.1f}")
    print(f"bench_wall_s = {time.time() - started:.1f}")


if __name__ == "__main__":
    tank_model.run_bench(main, "macro bench")
