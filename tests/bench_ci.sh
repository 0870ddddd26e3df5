#!/usr/bin/env bash
# make bench-ci: CPU time of a clean `make` and of `signoff run`, both on cores 0 and 1.
# A benchmark, not a timed test: it prints figures for docs/budget.md and judges nothing.
set -euo pipefail
cd "$(dirname "$0")/.."
cpu() {  # $1: label; rest: command. Prints user + system CPU seconds of the command and its children.
  local label=$1; shift
  /usr/bin/time -f "$label %U %S %e" -o build/bench-ci.time taskset -c 0,1 "$@" > "build/bench-ci.$label.out" 2>&1 \
    || { echo "$label failed; see build/bench-ci.$label.out"; exit 1; }
  read -r _ user sys wall < build/bench-ci.time
  printf '%-12s %8.1f CPU-s  %8.1f s wall\n' "$label" "$(awk -v u="$user" -v s="$sys" 'BEGIN { print u + s }')" "$wall"
}
rm -rf build && mkdir -p build
echo "commit $(git rev-parse --short HEAD)$(git diff --quiet || echo ' (with uncommitted changes)'), $(date -u +%Y-%m-%d)"
cpu make make all
cpu pytest .venv/bin/python -m pytest -q
cpu signoff signoff run signoff/entrysync.toml
grep -E '^(PASS|FAIL|ERROR|N/A)' build/bench-ci.signoff.out | awk '{print "  signoff", $1, $2, $(NF-1), $NF}'
tail -1 build/bench-ci.signoff.out
