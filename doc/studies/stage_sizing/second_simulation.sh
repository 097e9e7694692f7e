#!/usr/bin/env bash
# Runs the sparam bench through `signoff sim` on the sized stage at each corner, as a second
# simulation beside `aitch-bias evaluate designs/stage.toml`. Start it from the project's root.
# The stand-in is written afresh for each corner, with the spiral's metal at that corner's
# temperature, as the sizing writes it.
set -euo pipefail
mkdir -p build/studies/stage_sizing
out=build/studies/stage_sizing/sim.txt
standin() {
  python3 - "$1" <<'PYTHON'
import sys
from aitch_bias.stage import load_stage, subcircuit
stage = load_stage("designs/stage.toml")
text = subcircuit(stage, stage.vg1_v, stage.vg2_v, name="pa_driver", temperature=float(sys.argv[1]))
open("build/studies/stage_sizing/pa_driver.spice", "w").write(text)
PYTHON
}
# signoff sim exits non-zero where a row is missed, so its figures line is what must appear.
for pair in tt:27 ss:85 ff:-40; do
  corner=${pair%%:*}
  standin "${pair#*:}"
  signoff sim doc/studies/stage_sizing/signoff_standin.toml sparam --schematic --corner "$corner" --samples 0 > "$out" || true
  grep "^sparam $corner:" "$out"
done
standin 27
signoff sim doc/studies/stage_sizing/signoff_standin.toml sparam --schematic --corner tt > "$out" || true
grep '^sparam tt mismatch' "$out"
