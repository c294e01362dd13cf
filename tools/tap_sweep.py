#!/usr/bin/env python3
# ==============================================================================
# tap_sweep.py              output tap current against THD and noise
# ==============================================================================

import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[1]
WORK     = ROOT / "build" / "tap_sweep"
UNIT_UA  = 1.01           # Mnq1 unit current at typ and code 1000
TAPS_UA  = (95, 145, 245)
FIGURES  = re.compile(r"^(thd|noise) typ[^:]*: (.*)$", re.M)


def tap_copy(tap_ua):
    """Project copy whose output tap and return have the fingers for tap_ua."""
    fingers = round(tap_ua / UNIT_UA)
    folder = WORK / f"tap{tap_ua}"
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(ROOT, folder, ignore=shutil.ignore_patterns("build", ".git", "__pycache__"))
    cell = folder / "cells" / "busq_intg_a.spice"
    text = cell.read_text()
    text, tap = re.subn(r"^(Xmnt .*?) w=\S+ l=2u ng=\d+ ",
                        lambda m: f"{m.group(1)} w={fingers * 0.3:.4g}u l=2u ng={fingers} ", text, flags=re.M)
    text, back = re.subn(r"^(Xmpt .*?) w=\S+ l=2u ng=\d+ ",
                         lambda m: f"{m.group(1)} w={fingers * 0.5:.4g}u l=2u ng={fingers} ", text, flags=re.M)
    if tap != 1 or back != 1:
        sys.exit("tap_sweep: Xmnt or Xmpt not found as drawn in busq_intg_a.spice")
    cell.write_text(text)
    return folder, fingers


def run(tap_ua):
    folder, fingers = tap_copy(tap_ua)
    # the copy draws and extracts its own core with the new tap
    drawn = subprocess.run(["make", "extracted"], cwd=folder, capture_output=True, text=True)
    if drawn.returncode:
        sys.exit(f"tap_sweep: make extracted at {tap_ua} uA failed:\n{drawn.stdout}{drawn.stderr}")
    figures = {}
    for bench in ("thd", "noise"):
        done = subprocess.run(["signoff", "sim", "signoff/busq.toml", bench, "--corner", "typ"],
                              cwd=folder, capture_output=True, text=True)
        # signoff sim exits non-zero on a missed row, so only missing figures fail
        found = FIGURES.findall(done.stdout)
        if not found:
            sys.exit(f"tap_sweep: {bench} at {tap_ua} uA failed:\n{done.stdout}{done.stderr}")
        figures.update(dict(item.split("=") for _, line in found for item in line.split(", ")))
    return tap_ua, fingers, figures


def main():
    with ThreadPoolExecutor(max_workers=3) as pool:
        results = list(pool.map(run, TAPS_UA))
    print(f"{'tap_ua':>7} {'fingers':>8} {'thd_dbc':>8} {'out_na':>7} {'margin_mpt_mv':>14}")
    for tap_ua, fingers, figures in results:
        print(f"{tap_ua:>7} {fingers:>8} {float(figures['thd_dbc']):>8.2f} "
              f"{float(figures['out_na']):>7.1f} {float(figures['margin_mpt_mv']):>14.0f}")


if __name__ == "__main__":
    main()
