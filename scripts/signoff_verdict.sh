#!/usr/bin/env bash
# ==========================================================================
# signoff_verdict.sh   Sign off every configuration, verdict last
# ==========================================================================
set -u
# Configurations and signoff
[ $# -ge 1 ] || { echo "scripts/signoff_verdict.sh: needs at least one configuration" >&2; exit 2; }
command -v signoff >/dev/null || { echo "signoff: not on PATH" >&2; exit 1; }
mkdir -p build
fail=0

# --- Open list -------------------------------------------------------------
# Print it first, so that the run ends on a configuration's verdict.
echo "== signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending: missing" >&2; fail=1; fi

# --- One run a configuration -----------------------------------------------
for c in "$@"; do
  out=build/signoff-$(basename "$c" .toml).out
  signoff run "$c" >"$out" 2>&1
  rc=$?
  # Verdict: last non-blank line
  last=$(grep -v '^[[:space:]]*$' "$out" | tail -n 1)
  case "$last" in
    # PASS or OPEN, exit 0
    "SIGNOFF PASS "*|"SIGNOFF OPEN "*)
      [ "$rc" -eq 0 ] || { echo "$c: verdict '$last' but exit $rc" >&2; fail=1; } ;;
    # FAIL, ERROR, PARTIAL or none
    *) echo "$c: not signed off: '${last:-no output}' (exit $rc)" >&2; fail=1 ;;
  esac
  cat "$out"
done
exit $fail
