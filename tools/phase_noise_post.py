"""Phase-noise estimate at the I output from the figures that the phase_noise deck prints.

The deck prints its operating point, tank and noise densities as `pn_NAME = value` in run.log.
The tank term follows the tank equation of "Low power low phase noise 2.4/4.8 GHz CMOS QVCO with
source-degenerated and conventional CML dividers and an all-pMOS VCO with a MOS switched-capacitor
array" (Section III, equation 19). The FM term takes the noise at 1 MHz of the tuning node against the
mean of the two varactor gates, times the local KVCO. Both are estimates from .noise at the DC point,
not a periodic noise analysis.
"""

import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

OFFSET = 1e6
NAMES = ("f0_hz", "amplitude_v", "kvco_hz_per_v", "tank_resistance_ohm", "q_tank",
         "noise_current_a", "tune_noise_v", "gate_common_noise_v", "gate_differential_noise_v")


def read_figures(path):
    if not path.is_file():
        raise measure.MeasurementError(f"{path}: no such file")
    figures = {}
    pattern = re.compile(r"^pn_(\w+) = (\S*)\s*$")
    for line in path.read_text(errors="replace").splitlines():
        match = pattern.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise measure.MeasurementError(f"{path}: pn_{match.group(1)} is not a number") from None
    missing = [name for name in NAMES if name not in figures]
    if missing:
        raise measure.MeasurementError(f"{path}: no value for {', '.join('pn_' + name for name in missing)}")
    return figures


def estimate(figures):
    tank = measure.tank_phase_noise_dbc(OFFSET, figures["noise_current_a"], figures["tank_resistance_ohm"],
                                        figures["amplitude_v"], figures["f0_hz"], figures["q_tank"])

    # Each varactor half sees vtune minus its own gate, so the frequency follows vtune minus the
    # mean of the gates. Noise common to both gates counts at full power. Each gate's own noise
    # is the differential noise over sqrt(2), and the mean of the two halves it again.
    # KVCO stands for the gates' own gain too, which lies below it because vtune also moves
    # the channel against the n-well.
    common = figures["gate_common_noise_v"]
    independent = figures["gate_differential_noise_v"] / math.sqrt(2)
    control_noise = math.sqrt(figures["tune_noise_v"] ** 2 + common ** 2 + independent ** 2 / 2)
    fm = measure.fm_phase_noise_dbc(OFFSET, abs(figures["kvco_hz_per_v"]), control_noise)
    return tank, fm, measure.total_phase_noise_dbc(tank, fm)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    tank, fm, total = estimate(read_figures(folder / "run.log"))
    print("Estimate from .noise at the DC point with the tank equation and the FM term, not a periodic noise analysis")
    print(f"pn_tank_dbc = {tank:.2f}")
    print(f"pn_fm_dbc = {fm:.2f}")
    print(f"pn_1mhz_dbc = {total:.2f}")


if __name__ == "__main__":
    main()
