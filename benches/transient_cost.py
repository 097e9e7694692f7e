#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "benches" / "transient_cost.sp"
NETLISTS = {
    "schematic": ROOT / "cells" / "cascode_core.spice",
    "extracted": ROOT / "build" / "extracted" / "cascode_core.spice",
}
TEMPERATURES = {"tt": 27, "ss": 85, "ff": -40}
FIGURES = ("ss_gain_24g_db", "ss_peak_ghz", "time_points", "vout_amp_v", "pout_dbm", "idd_ma", "vd1p_mean_v")
NUMBER = r"([-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?)"
STOP_S = 5e-9
MAXSTEP_S = 2e-12
SWEEP_GHZ = (10.0, 50.0)


def fail(message):
    sys.exit(f"transient_cost: {message}")


def prepare(name, corner, pdk_root, repeat=0):
    folder = f"{name}_{corner}" if repeat == 0 else f"{name}_{corner}_{repeat}"
    run = ROOT / "build" / "studies" / "transient_cost" / folder
    run.mkdir(parents=True, exist_ok=True)

    # corner and temperature
    deck = DECK.read_text()
    if deck.count(" mos_tt\n") != 2 or deck.count(".temp 27\n") != 1:
        fail(f"{DECK} no longer has the two mos_tt libraries and .temp 27 to replace")
    deck = deck.replace(" mos_tt\n", f" mos_{corner}\n")
    deck = deck.replace(".temp 27\n", f".temp {TEMPERATURES[corner]}\n")
    (run / DECK.name).write_text(deck)

    shutil.copy(pdk_root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit", run / ".spiceinit")
    return run


def parse(log, path, outer_wall=None):
    elapsed = [float(value) for value in re.findall(rf"^Total elapsed time \(seconds\) = {NUMBER}\s*$", log, re.M)]
    points = re.search(r"^Accepted timepoints = (\d+)\s*$", log, re.M)
    if len(elapsed) < 2 or not points:
        fail(f"no rusage figures in {path}")
    figures = {}
    for name in FIGURES:
        found = re.search(rf"^{name} = {NUMBER}\s*$", log, re.M)
        if not found:
            fail(f"{name} missing or not a number in {path}")
        figures[name] = float(found.group(1))

    # A peak at either end of the AC sweep is no peak.
    if not SWEEP_GHZ[0] < figures["ss_peak_ghz"] < SWEEP_GHZ[1]:
        fail(f"small-signal gain peaks at the end of the sweep, {figures['ss_peak_ghz']} GHz, in {path}")

    wall = elapsed[1] - elapsed[0]
    points = int(points.group(1))
    if wall <= 0 or points <= 0:
        fail(f"wall time {wall} s over {points} points in {path}")

    # The maximum step alone asks for STOP_S / MAXSTEP_S points, and ngspice's own clock
    # cannot run longer than the process that it runs in.
    if points < round(STOP_S / MAXSTEP_S):
        fail(f"{points} time points in {path}, fewer than the {round(STOP_S / MAXSTEP_S)} of the maximum step")
    if outer_wall is not None and wall > outer_wall:
        fail(f"transient wall time {wall:.2f} s in {path} exceeds the {outer_wall:.2f} s of the whole run")
    return points, wall, figures


def main():
    parser = argparse.ArgumentParser(description="Time the transient of cascode_core.")
    parser.add_argument("netlists", nargs="*", metavar="{schematic,extracted}")
    parser.add_argument("--corner", choices=TEMPERATURES, default="tt")
    parser.add_argument("--repeats", type=int, default=0,
                        help="run each netlist this many more times, each in its own folder")
    args = parser.parse_args()
    args.netlists = args.netlists or list(NETLISTS)
    if unknown := set(args.netlists) - set(NETLISTS):
        parser.error(f"unknown netlist {', '.join(sorted(unknown))}")

    pdk_root = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    env = dict(os.environ, PDK_ROOT=str(pdk_root), PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    # one ngspice at a time
    print("netlist corner, time points, wall s, ms per point, " + ", ".join(FIGURES[:2] + FIGURES[3:]))
    runs = [(name, repeat) for repeat in range(args.repeats + 1) for name in args.netlists]
    for name, repeat in runs:
        netlist = NETLISTS[name]
        if not netlist.is_file():
            fail(f"{netlist} not found; build and extract cascode_core first")
        run = prepare(name, args.corner, pdk_root, repeat)
        path = run / "ngspice.log"
        start = time.monotonic()
        with path.open("w") as log:
            result = subprocess.run(["ngspice", "-b", DECK.name, str(netlist)], cwd=run, env=env,
                                    stdout=log, stderr=subprocess.STDOUT)
        outer_wall = time.monotonic() - start
        if result.returncode != 0:
            fail(f"ngspice exited with {result.returncode}, see {path}")

        points, wall, figures = parse(path.read_text(), path, outer_wall)
        label = name if repeat == 0 else f"{name} (repeat {repeat})"
        values = ", ".join(f"{figures[key]:.4g}" for key in FIGURES if key != "time_points")
        print(f"{label} {args.corner}, {points}, {wall:.2f}, {1e3 * wall / points:.3f}, {values}", flush=True)


if __name__ == "__main__":
    main()
