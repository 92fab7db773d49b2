#!/usr/bin/env bash
# Builds the Icarus image that d_cosim loads in the transistor lane: build/logic/logic_front.vvp
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
out=$root/build/logic
mkdir -p "$out"

iverilog -g2012 -Wall -s logic_front -o "$out/logic_front.vvp" \
  "$root/rtl/logic_front.sv" "$root/rtl/lane_ctrl.sv" "$root/rtl/ser2.sv"
