#!/usr/bin/env python3
"""Times the transient point deck, stretched to a whole 2 ns step, on three stage sizes and the
chosen stage, one run at a time, to set the sizing's processor time per finger and Newton iteration."""

import argparse
import statistics
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[3]
sys.path.insert(0, str(ROOT))

from aitch_bias import size  # noqa: E402
from aitch_bias.runner import Runner  # noqa: E402
from aitch_bias.stage import load_stage  # noqa: E402

# STAGES
ATTEMPT1 = ROOT / "doc" / "studies" / "stage_sizing" / "attempt1_plain.toml"


def stages():
    attempt1 = load_stage(ATTEMPT1)
    small = size.candidate(size.START, "none")
    large = size.candidate(dict(size.values_of(attempt1), cs_pairs=16, ratio=2.5), "none")
    chosen = load_stage(ROOT / "designs" / "stage.toml")
    return {"start": small, "attempt1": attempt1, "large": large, "chosen": chosen}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--repeats", type=int, default=3)
    parser.add_argument("--out", default=str(ROOT / "build" / "studies" / "step_cost"))
    arguments = parser.parse_args()

    bench = (ROOT / size.TRANSIENT_BENCH).read_text()
    # The sizing times 400 ps; here the whole 2 ns step is run, so that the operating point and
    # the first cycles weigh in it as they do in a step of the power bench.
    for old, new in (("tran 2p 400p 0 2p\n", "tran 2p 2n 0 2p\n"), ("if time_end < 399.9e-12\n",
                                                                      "if time_end < 1.999e-9\n")):
        if bench.count(old) != 1:
            sys.exit(f"step_cost: {size.TRANSIENT_BENCH} no longer holds '{old.strip()}' once")
        bench = bench.replace(old, new)
    corner = size.corners(ROOT / size.LIMITS)[size.OBJECTIVE_CORNER]
    runner = Runner(Path(arguments.out), 1)
    print("stage, RF fingers, repeat, points, iterations, processor s (the 2 ns step), ms a point, "
          "us a finger-iteration")
    per_unit = {}
    for name, stage in stages().items():
        fingers = size.rf_fingers(stage)
        for repeat in range(arguments.repeats):
            result = runner.map([size.transient_job(stage, f"{name}_{repeat}", bench, corner)])[0]
            if not result.ok:
                sys.exit(f"step_cost: {result.reason} (log {result.log})")
            figures = result.figures
            unit = figures["tran_s"] / (figures["tran_iterations"] * fingers) * 1e6
            per_unit.setdefault(name, []).append(unit)
            print(f"{name}, {fingers}, {repeat}, {figures['tran_points']:.0f}, {figures['tran_iterations']:.0f}, "
                  f"{figures['tran_s']:.3f}, {figures['ms_per_point']:.2f}, {unit:.2f}")
    for name, units in per_unit.items():
        print(f"{name}: median {statistics.median(units):.2f} us a finger-iteration, "
              f"spread {min(units):.2f} to {max(units):.2f}")
    every = [unit for units in per_unit.values() for unit in units]
    print(f"all: median {statistics.median(every):.2f} us a finger-iteration")


if __name__ == "__main__":
    main()
