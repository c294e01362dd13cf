# -----------------------------------------------------------------------------
# post.py       Figures of the select, codes and startup decks
# -----------------------------------------------------------------------------

import math
import os
import sys
from functools import partial
from pathlib import Path

import numpy as np

from busq import measure


CODES           = range(16)
SELECT_SETTLE   = 600e-9          # s, about nine time constants at Q = 8
SETTLE_BAND     = 1e-6            # A, output DC against its final value
NODE_BAND       = 5e-3            # V, nodes A, B and C against their final value
NODES           = ["v(xdut.xcore.na)", "v(xdut.xcore.nb)", "v(xdut.xcore.xb.nc)"]

# busq_fd
OUTPUTS_DIFF    = ["i(voutp)", "i(voutn)"]
NODES_DIFF      = ["v(xdut.xcore.nap)", "v(xdut.xcore.nan)", "v(xdut.xcore.nbp)", "v(xdut.xcore.nbn)"]
STARTUP_CODES   = (0, 15)         # reset and top A codes
KICK_TIME       = 20e-9           # s, common-mode kick of the cm bench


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
# Output current
# -----------------------------------------------------------------------------

def read_output(path, diff=False, columns=()):
    """wrdata file with the output current under "out".

    diff takes i_out = i(voutp) - i(voutn) of busq_fd, and also gives the
    common-mode output (i(voutp) + i(voutn))/2 under "out_cm".
    """
    if diff:
        data = measure.read_wrdata(path, OUTPUTS_DIFF + list(columns))
        data["out"] = data["i(voutp)"] - data["i(voutn)"]
        data["out_cm"] = (data["i(voutp)"] + data["i(voutn)"]) / 2
    else:
        data = measure.read_wrdata(path, ["i(vout)"] + list(columns))
        data["out"] = data["i(vout)"]
    return data


# -----------------------------------------------------------------------------
# Benches
# -----------------------------------------------------------------------------

def select(folder, diff=False):
    data = read_output(folder / "select.txt", diff)
    reject = measure.rejection_db(data["time"], data["out"], 40e6, [20e6, 80e6], SELECT_SETTLE)
    return {"reject_db": reject}


def codes(folder, diff=False):
    figures = {}
    q_values, f0_values = [], []
    for code in CODES:
        sweep = read_output(folder / f"codes_a_{code}", diff)
        q_values.append(measure.bandwidth_q(sweep["frequency"], sweep["out"]))
        sweep = read_output(folder / f"codes_f_{code}", diff)
        f0_values.append(measure.peak_frequency(sweep["frequency"], sweep["out"]))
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


def check_nodes(final, ramp, nodes, label=""):
    """Every node must end the ramp within NODE_BAND of its operating point."""
    for node in nodes:
        target, reached = float(final[node][0]), float(ramp[node][-1])
        if abs(reached - target) > NODE_BAND:
            raise ValueError(f"{label}{node} ends at {reached:.4f} V, its operating point is {target:.4f} V")


def startup(folder, diff=False):
    if diff:
        return startup_diff(folder)
    final = measure.read_wrdata(folder / "startup_op.txt", ["i(vout)"] + NODES)
    ramp = measure.read_wrdata(folder / "startup_tran.txt", ["i(vout)"] + NODES)
    t = ramp["time"]

    # nodes A, B and C must reach the solved operating point
    check_nodes(final, ramp, NODES)

    settle = measure.settle_time(t, ramp["i(vout)"], float(final["i(vout)"][0]), SETTLE_BAND)
    return {"settle_ns": settle * 1e9}


def startup_pair(folder, suffix, label):
    """Settling of i_out from startup_op_SUFFIX and startup_tran_SUFFIX, and
    node A's differential voltage at the end of the ramp against the solved
    operating point."""
    final = read_output(folder / f"startup_op_{suffix}", True, NODES_DIFF)
    ramp = read_output(folder / f"startup_tran_{suffix}", True, NODES_DIFF)
    check_nodes(final, ramp, NODES_DIFF, label)

    dm_op = float(final[NODES_DIFF[0]][0] - final[NODES_DIFF[1]][0])
    dm_end = float(ramp[NODES_DIFF[0]][-1] - ramp[NODES_DIFF[1]][-1])
    settle = measure.settle_time(ramp["time"], ramp["out"], float(final["out"][0]), SETTLE_BAND)
    return {"settle_ns": settle * 1e9, "dm_a_op_mv": dm_op * 1e3, "dm_a_end_mv": dm_end * 1e3,
            "dm_a_error_mv": abs(dm_end - dm_op) * 1e3}


def startup_diff(folder):
    """startup_pair at the reset and top A codes, named by code, and the slower settling."""
    figures = {}
    for code in STARTUP_CODES:
        point = startup_pair(folder, f"a{code}", f"A code {code}: ")
        figures[f"settle_a{code}_ns"] = point["settle_ns"]
        for kind in ("op", "end", "error"):
            figures[f"dm_a_{kind}_a{code}_mv"] = point[f"dm_a_{kind}_mv"]
    figures["settle_ns"] = max(figures[f"settle_a{code}_ns"] for code in STARTUP_CODES)
    return figures


def startup_at(folder):
    """startup_pair at the codes that the deck was given."""
    return startup_pair(folder, "at", "")


def cm(folder):
    """Common-mode impulse: first peak of (i(voutp) + i(voutn))/2 and its decay."""
    data = read_output(folder / "cm.txt", True)
    found = measure.decay(data["time"], data["out_cm"], KICK_TIME)
    return {"cm_peak_ua": found["peak"] * 1e6, "cm_decay": found["decay"]}


def core(folder):
    sweep = measure.read_wrdata(folder / "core_ac.txt", ["i(vout)"])
    return {"f0_mhz": measure.peak_frequency(sweep["frequency"], sweep["i(vout)"]) / 1e6,
            "q": measure.bandwidth_q(sweep["frequency"], sweep["i(vout)"])}


BENCHES = {"select": select, "codes": codes, "startup": startup, "core": core}
DIFF_BENCHES = {"select": partial(select, diff=True), "codes": partial(codes, diff=True),
                "startup": partial(startup, diff=True), "startup_at": startup_at, "cm": cm}


def main(argv):
    arguments = argv[1:]
    diff = "--diff" in arguments
    arguments = [argument for argument in arguments if argument != "--diff"]
    benches = DIFF_BENCHES if diff else BENCHES
    if len(arguments) != 1 or arguments[0] not in benches:
        sys.exit(f"usage: python3 -m busq.post {{{','.join(BENCHES)}}}, "
                 f"or --diff {{{','.join(DIFF_BENCHES)}}}")
    bench = arguments[0]
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = benches[bench](folder)
    except (OSError, ValueError) as error:
        sys.exit(f"{bench}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
