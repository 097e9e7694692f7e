#!/usr/bin/env bash
# Runs gate_capacitance.sp on the schematic of cascode_core, on the schematic with pre_layout=0
# on every instance, and on the extracted netlist. Start it from the project's root after
# `make all` and `signoff extract signoff/driver.toml cascode_core`.
set -euo pipefail
run=build/studies/gate_capacitance
mkdir -p "$run"
cp doc/studies/transient_cost/gate_capacitance.sp "$run/"
cp "${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/ngspice/.spiceinit" "$run/"
sed 's/ rfmode=1$/ rfmode=1 pre_layout=0/' cells/cascode_core.spice > "$run/cascode_core_pre_layout_0.spice"
if ! grep -q 'pre_layout=0' "$run/cascode_core_pre_layout_0.spice"; then
  echo "gate_capacitance: no instance took pre_layout=0" >&2
  exit 1
fi

for netlist in "$PWD/cells/cascode_core.spice" "$PWD/$run/cascode_core_pre_layout_0.spice" \
               "$PWD/build/extracted/cascode_core.spice"; do
  log="$run/$(basename "$netlist" .spice)_$(basename "$(dirname "$netlist")").log"
  (cd "$run" && PDK_ROOT="${PDK_ROOT:-/opt/pdk}" PDK=ihp-sg13g2 OMP_NUM_THREADS=1 \
     ngspice -b gate_capacitance.sp "$netlist") > "$log" 2>&1
  cin=$(awk '$1 == "cin_ff" {print $3}' "$log")
  cout=$(awk '$1 == "cout_ff" {print $3}' "$log")
  if [[ -z "$cin" || -z "$cout" ]]; then
    echo "gate_capacitance: no figures in $log" >&2
    exit 1
  fi
  echo "$netlist: cin_ff = $cin, cout_ff = $cout"
done
