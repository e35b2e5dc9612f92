"""I/Q phase error and I frequency from a bench's wrdata file of i_p i_n q_p q_n.

Usage: iq_post.py FILE FIGURE START STOP, run in the bench's folder ($SIGNOFF_DIR).
"""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def quadrature(path, start, stop):
    """I/Q phase error in degrees and I frequency in Hz from START to STOP of a wrdata file of i_p i_n q_p q_n."""
    time, (i_p, i_n, q_p, q_n) = measure.read_wrdata(path, 4)
    keep = time >= start
    waves = [wave[keep] for wave in (i_p, i_n, q_p, q_n)]
    error = measure.phase_error_deg(time[keep], *waves, stop=stop)
    frequency = measure.frequency(time[keep], waves[0] - waves[1], stop=stop)
    return error, frequency


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("file")
    parser.add_argument("figure")
    parser.add_argument("start", type=float)
    parser.add_argument("stop", type=float)
    args = parser.parse_args()

    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    error, frequency = quadrature(folder / args.file, args.start, args.stop)
    print(f"{args.figure} = {error:.4f}")
    print(f"f_i_ghz = {frequency / 1e9:.5f}")


if __name__ == "__main__":
    main()
