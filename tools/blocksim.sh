#!/usr/bin/env bash
# Runs a block testbench deck through signoff sim at one corner: tools/blocksim.sh BLOCK [CORNER]
# The corners are the locked ones of signoff/lane.limits.toml, so no corner table lives here. The
# deck's line "* cells: NAME ..." names the cells that it instantiates.
set -euo pipefail
block=${1:?usage: tools/blocksim.sh BLOCK [CORNER]}
corner=${2:-tt}
root=$(cd "$(dirname "$0")/.." && pwd)
cd "$root"
deck=benches/$block.sp
[ -f "$deck" ] || { echo "blocksim: no testbench deck $deck" >&2; exit 2; }
cells=$(sed -n 's/^\* *cells: *//p' "$deck")
[ -n "$cells" ] || { echo "blocksim: $deck has no '* cells:' line" >&2; exit 2; }

# the lane's configuration with this deck as one more bench
config=build/blocks/$block.toml
mkdir -p build/blocks
{
  cat signoff/lane.toml
  echo
  echo "[[bench]]"
  echo "name = \"$block\""
  echo "deck = \"$deck\""
  printf 'cell = ['
  printf '"%s", ' $cells | sed 's/, $//'
  echo ']'
} > "$config"
signoff sim "$config" "$block" --corner "$corner" --out "build/blocks/$block.$corner"
