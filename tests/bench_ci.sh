#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

cpu() {
  local label=$1; shift
  /usr/bin/time -f "%U %S %e %M" -o build/bench-ci.time taskset -c 0,1 "$@" > "build/bench-ci.${label// /-}.out" 2>&1 \
    || { echo "$label failed; see build/bench-ci.${label// /-}.out"; exit 1; }
  read -r user sys wall rss < build/bench-ci.time
  used=$(awk -v u="$user" -v s="$sys" 'BEGIN { print u + s }')
  printf '%-28s %8.1f CPU-s %8.1f s wall %5.2f cores %7.0f MB peak\n' "$label" "$used" "$wall" \
    "$(awk -v c="$used" -v w="$wall" 'BEGIN { print c / w }')" "$(awk -v r="$rss" 'BEGIN { print r / 1024 }')"
  ci_cpu=$(awk -v a="${ci_cpu:-0}" -v b="$used" 'BEGIN { print a + b }')
  ci_wall=$(awk -v a="${ci_wall:-0}" -v b="$wall" 'BEGIN { print a + b }')
}

rm -rf build .venv && mkdir -p build
echo "commit $(git rev-parse --short HEAD)$(git diff --quiet || echo ' (with uncommitted changes)'), $(date -u +%Y-%m-%d)"

# CI's stages in CI's order, the install included, each as make check runs it
cpu install make .venv/installed
cpu "make all" make -j2 all
sed -n 's/^\(.* transients.*\)$/  \1/p; s/^\(step .*\)$/  \1/p' build/bench-ci.make-all.out

# the block's flow, with each step's own CPU time from its log and the router's last count
cpu "make block" make block
for log in build/block/logs/ihp-sg13g2/cdc_demo/base/[0-9]*.log; do
  awk -v step="$(basename "$log" .log)" '/CPU time: user/ {
      for (i = 1; i < NF; i++) { if ($i == "user") cpu += $(i + 1); if ($i == "sys") cpu += $(i + 1) } }
    END { if (cpu >= 1) printf "  step %-24s %6.1f CPU-s\n", step, cpu }' "$log"
done
grep 'DRT-0199' build/block/logs/ihp-sg13g2/cdc_demo/base/5_2_route.log | tail -1 | sed 's/^.*Number/  router: number/'

# the unit tests, the PDK's LVS and signoff side by side, each timed by its own recipe's output
cpu "tests, klvs and signoff" make -j2 --output-sync=target test klvs signoff
out=build/bench-ci.tests,-klvs-and-signoff.out
grep -E '^[0-9]+ (passed|failed)' "$out" | sed 's/^/  pytest /'
grep -E 'matches|listed miss' "$out" | sed 's/^/  /'
grep -E '^(PASS|FAIL|ERROR|N/A|OPEN)' "$out" | awk '{print "  signoff", $1, $2, $(NF-1), $NF}'
grep -E '^SIGNOFF ' "$out" | tail -1 | sed 's/^/  /'
printf '%-28s %8.1f CPU-s %8.1f s wall %5.2f cores\n' "CI's stages" "$ci_cpu" "$ci_wall" \
  "$(awk -v c="$ci_cpu" -v w="$ci_wall" 'BEGIN { print c / w }')"

# each cell's solve again, alone, into a folder of its own so that make's targets stay current
mkdir -p build/bench-solve
for cell in $(make -s print-cells); do
  cpu "solve $cell" .venv/bin/python -m entrysync.layout solve "$cell" --solution "build/bench-solve/$cell.json"
  sed -n 's/^step /  step /p' "build/bench-ci.solve-$cell.out"
  .venv/bin/python tests/solve_report.py "build/bench-solve/$cell.json"
done

# the block router's pin access on each master's sample, two masters at a time
cpu "pin access" make pin-access PIN_ACCESS_JOBS=2
sed 's/^/  /' build/bench-ci.pin-access.out | grep -v 'entrysync.pinaccess run'

# the trial inputs of the stage: timed, their result shown, and the run goes on; keep their
# files out of build/cdl, because signoff's rebuilt check counts what lies there
cell=entrysync_dffr_x1
for variant in tests/cases/dffr_layout/*/; do
  folder=${variant}$cell
  label="solve $cell $(basename "$variant")"
  out="build/bench-ci.${label// /-}.out"
  .venv/bin/python -m entrysync.cdl "$cell" --out "build/attempt/$cell.cdl"
  # exit 1 is either the generator's own error or a crash; the error line tells them apart
  cpu "$label" bash -c ".venv/bin/python -m entrysync.layout solve $cell --cdl build/attempt/$cell.cdl \
    --config $folder/layout.toml --solution build/attempt/$cell.json; test \$? -le 1"
  if grep -q '^wrote ' "$out"; then
    .venv/bin/python tests/solve_report.py "build/attempt/$cell.json"
  elif grep -q '^entrysync.layout: error: ' "$out"; then
    sed -n 's/^entrysync.layout: error: /  error: /p' "$out"
  else
    echo "$label ended with neither a solution nor the generator's error; see $out"
    exit 1
  fi
done
