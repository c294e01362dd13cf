# -----------------------------------------------------------------------------
# post.py       Figures of the select, codes and startup decks
# -----------------------------------------------------------------------------

import math
import os
import sys
from pathlib import Path

import numpy as np

from busq import measure


CODES           = range(16)
SELECT_SETTLE   = 600e-9          # s, about nine time constants at Q = 8
SETTLE_BAND     = 1e-6            # A, output DC against its final value
NODE_BAND       = 5e-3            # V, nodes A, B and C against their final value
NODES           = ["v(xdut.xcore.na)", "v(xdut.xcore.nb)", "v(xdut.xcore.xb.nc)"]


# -----------------------------------------------------------------------------
# Trim order
# -----------------------------------------------------------------------------

def monotonic(values):
    """1 when every step rises, else 0."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)):
        raise ValueError("need at least two finite values")
    return int(np.all(np.diff(values) > 0))


def largest_step_pct(values):
    """Largest step between neighbours, in percent of the lower one."""
    values = np.asarray(values, dtype=float)
    if len(values) < 2 or not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise ValueError("need at least two positive finite values")
    return float(np.max(np.abs(np.diff(values)) / np.minimum(values[:-1], values[1:])) * 100)


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def select(folder):
    data = measure.read_wrdata(folder / "select.txt", ["i(vout)"])
    reject = measure.rejection_db(data["time"], data["i(vout)"], 40e6, [20e6, 80e6], SELECT_SETTLE)
    return {"reject_db": reject}


def codes(folder):
    figures = {}
    q_values, f0_values = [], []
    for code in CODES:
        sweep = measure.read_wrdata(folder / f"codes_a_{code}", ["i(vout)"])
        q_values.append(measure.bandwidth_q(sweep["frequency"], sweep["i(vout)"]))
        sweep = measure.read_wrdata(folder / f"codes_f_{code}", ["i(vout)"])
        f0_values.append(measure.peak_frequency(sweep["frequency"], sweep["i(vout)"]))
    for code in CODES:
        figures[f"q_code{code}"] = q_values[code]
    for code in CODES:
        figures[f"f0_code{code}_mhz"] = f0_values[code] / 1e6
    # 1/Q falls through zero where a code passes oscillation, so order by -1/Q
    figures["a_monotonic"] = monotonic([-1 / q for q in q_values])
    figures["f_monotonic"] = monotonic(f0_values)
    figures["q_per_code"] = (q_values[9] - q_values[7]) / 2
    figures["f0_step_max_pct"] = largest_step_pct(f0_values)
    return figures


def startup(folder):
    final = measure.read_wrdata(folder / "startup_op.txt", ["i(vout)"] + NODES)
    ramp = measure.read_wrdata(folder / "startup_tran.txt", ["i(vout)"] + NODES)
    t = ramp["time"]

    # nodes A, B and C must reach the solved operating point
    for node in NODES:
        target, reached = float(final[node][0]), float(ramp[node][-1])
        if abs(reached - target) > NODE_BAND:
            raise ValueError(f"{node} ends at {reached:.4f} V, its operating point is {target:.4f} V")

    settle = measure.settle_time(t, ramp["i(vout)"], float(final["i(vout)"][0]), SETTLE_BAND)
    return {"settle_ns": settle * 1e9}


def core(folder):
    sweep = measure.read_wrdata(folder / "core_ac.txt", ["i(vout)"])
    return {"f0_mhz": measure.peak_frequency(sweep["frequency"], sweep["i(vout)"]) / 1e6,
            "q": measure.bandwidth_q(sweep["frequency"], sweep["i(vout)"])}


BENCHES = {"select": select, "codes": codes, "startup": startup, "core": core}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m busq.post {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except (OSError, ValueError) as error:
        sys.exit(f"{argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
