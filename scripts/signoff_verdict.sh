#!/usr/bin/env bash
# Runs `signoff run` on each configuration, prints its report, then signoff/pending.
# Exits 1 unless every run's last line is SIGNOFF PASS or SIGNOFF OPEN (a FAIL, an ERROR,
# a PARTIAL or a run with no verdict line fails). Reports go to build/signoff-NAME.out.
#   scripts/signoff_verdict.sh signoff/isotap.toml [...]
set -u
[ $# -ge 1 ] || { echo "usage: scripts/signoff_verdict.sh CONFIG..." >&2; exit 2; }
command -v signoff >/dev/null || { echo "signoff: not on PATH" >&2; exit 1; }
mkdir -p build
fail=0
for c in "$@"; do
  out=build/signoff-$(basename "$c" .toml).out
  signoff run "$c" >"$out" 2>&1
  rc=$?
  cat "$out"
  last=$(grep -v '^[[:space:]]*$' "$out" | tail -n 1)
  case "$last" in
    "SIGNOFF PASS "*|"SIGNOFF OPEN "*) [ "$rc" -eq 0 ] || { echo "$c: verdict '$last' but exit $rc" >&2; fail=1; } ;;
    *) echo "$c: not signed off: '${last:-no output}' (exit $rc)" >&2; fail=1 ;;
  esac
done
echo "== signoff/pending"
if [ -f signoff/pending ]; then cat signoff/pending; else echo "signoff/pending: missing" >&2; fail=1; fi
exit $fail
