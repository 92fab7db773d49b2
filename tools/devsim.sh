#!/usr/bin/env bash
# Runs a block deck outside signoff while a block is designed: tools/devsim.sh CORNER DECK RUNDIR [TEMP]
# The deck is written as signoff expects it (no models, {vdd} and {vcc}, cells by name). Its line
# "* cells: NAME ..." names the circuits/NAME.sp files to include.
set -euo pipefail
corner=$1 deck=$2 rundir=$3 temp=${4:-}
root=$(cd "$(dirname "$0")/.." && pwd)
models=$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models

case $corner in
  tt) mos=mos_tt res=res_typ cap=cap_typ hbt=hbt_typ dio=dio_tt vdd=1.2 vcc=2.5 t=27 ;;
  ss) mos=mos_ss res=res_wcs cap=cap_wcs hbt=hbt_wcs dio=dio_ss vdd=1.14 vcc=2.375 t=105 ;;
  ff) mos=mos_ff res=res_bcs cap=cap_bcs hbt=hbt_bcs dio=dio_ff vdd=1.26 vcc=2.625 t=-20 ;;
  *) echo "devsim: unknown corner '$corner' (tt, ss or ff)" >&2; exit 2 ;;
esac
[ -n "$temp" ] && t=$temp
[ -f "$deck" ] || { echo "devsim: no deck $deck" >&2; exit 2; }

mkdir -p "$rundir"
cp "$models/../.spiceinit" "$rundir/.spiceinit"
{
  echo "* $corner at $t C"
  for pair in "cornerMOSlv $mos" "cornerMOShv $mos" "cornerRES $res" "cornerCAP $cap" "cornerHBT $hbt" "cornerDIO $dio"; do
    set -- $pair
    echo ".lib $models/$1.lib $2"
  done
  echo ".option seed=1"
  echo ".temp $t"
  echo ".param vdd=$vdd"
  echo ".param vcc=$vcc"
  for cell in $(sed -n 's/^\* *cells: *//p' "$deck"); do
    cat "$root/circuits/$cell.sp"
  done
  sed "1d; s|\$ROOT|$root|g" "$deck"
} > "$rundir/run.sp"
cd "$rundir"
PDK=ihp-sg13g2 ngspice -b run.sp > run.log 2>&1 || { tail -20 run.log >&2; exit 1; }
grep -E '^[A-Za-z_][A-Za-z0-9_]* *= ' run.log || true
