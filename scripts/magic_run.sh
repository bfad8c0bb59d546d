#!/usr/bin/env bash
# ==========================================================================
# magic_run.sh   One Magic layout run into build/
# ==========================================================================
set -u
# Cell, views, paths
[ $# -ge 2 ] || { echo "scripts/magic_run.sh: needs a cell name and its views" >&2; exit 2; }
name=$1; shift
views=("$@")
root=$(cd "$(dirname "$0")/.." && pwd)
script=cells/$name/$name.tcl
run=build/run/$name
magicrc=$PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
# Fail on these lines too: Magic prints them and goes on when a layout command is wrong.
magic_errors='Error parsing|Unrecognized layer|invalid command name|can.t read|wrong # args|Unknown'

# --- Fresh run folder ------------------------------------------------------
cd "$root" || exit 1
rm -rf "$run"
for v in "${views[@]}"; do rm -f "build/$v/$name.$v"; mkdir -p "build/$v"; done
mkdir -p "$run/out"

# --- Magic -----------------------------------------------------------------
# Stop Magic after 300 s: a safety net against a hung tool, not a measurement.
( cd "$run" && ISOTAP_OUT=$root/$run/out ISOTAP_SCRIPT=$root/$script \
    timeout 300 magic -dnull -noconsole -rcfile "$magicrc" "$root/cells/run.tcl" \
    </dev/null >magic.log 2>&1 )
rc=$?

# --- One line naming the cause ---------------------------------------------
cause=""
if [ "$rc" -eq 124 ]; then
  # timeout's exit code
  cause="$script: magic did not finish within 300 s"
elif [ "$rc" -ne 0 ]; then
  # run.tcl's FILE:LINE: message line
  cause=$(grep -E "^(cells|template)/[^ ]+: " "$run/magic.log" | tail -n 1)
  [ -n "$cause" ] || cause="$script: magic stopped with exit $rc before the script ended"
elif grep -q -E "$magic_errors" "$run/magic.log"; then
  # Error Magic went past
  cause="$script: magic reported: $(grep -E "$magic_errors" "$run/magic.log" | head -n 1)"
else
  # Every view written
  for v in "${views[@]}"; do
    [ -s "$run/out/$name.$v" ] || { cause="$script: wrote no $name.$v"; break; }
  done
fi
if [ -n "$cause" ]; then
  echo "$cause (log: $run/magic.log)" >&2
  exit 1
fi

# --- Views into place ------------------------------------------------------
built=()
for v in "${views[@]}"; do
  mv "$run/out/$name.$v" "build/$v/$name.$v" || exit 1
  built+=("build/$v/$name.$v")
done
echo "built $name (${built[*]})"
