#!/usr/bin/env bash
# Whole chain at every corner
set -u
cd "$(dirname "$0")/.."
corners=${CORNERS:-"tt ss_cold ss_hot ff_hot"}
variants=${VARIANTS:-"chain chain_cable chain_late"}
jobs=${JOBS:-$(nproc)}
out=build/chain
mkdir -p "$out"

# name the circuits the runs simulate
commit=$(git rev-parse --short HEAD)
git diff --quiet HEAD -- cells circuits benches rtl || commit="$commit with uncommitted changes"
echo "chain: $variants at $corners, $jobs at a time, circuits of $commit"

# run every corner and variant, each in its own folder
for corner in $corners; do
    for variant in $variants; do
        echo "$corner $variant"
    done
done | xargs -P "$jobs" -L 1 sh -c '
    echo "chain: $0 $1 started $(date +%H:%M)"
    /usr/bin/time -f "cpu_s=%U %S" -o "build/chain/$0.$1.time" \
        signoff sim benches/long.toml "$1" --corner "$0" --out "build/chain/$0.$1" > "build/chain/$0.$1.log" 2>&1
    echo "chain: $0 $1 ended $(date +%H:%M)"'

# print each run's figure, CPU time (user and system, from time) and points
status=0
printf '%-8s %-12s %-22s %-10s %-10s %s\n' corner variant response_error_pct_fs cpu_s points_per_us note
for corner in $corners; do
    for variant in $variants; do
        log="$out/$corner.$variant.log"
        run=$(find "$out/$corner.$variant" -name run.log 2>/dev/null | head -n 1)
        figure=$(grep -o 'response_error_pct_fs=[0-9.e+-]*' "$log" | tail -n 1 | cut -d= -f2)
        cpu=$(awk '/^cpu_s=/ {sub("cpu_s=", ""); printf "%.0f", $1 + $2}' "$out/$corner.$variant.time" 2>/dev/null)
        points=$(awk -F'= ' '/Accepted timepoints/ {print $2}' "$run" 2>/dev/null | tail -n 1)
        note=$(grep -m 1 -i 'timestep too small\|error' "$run" "$log" 2>/dev/null | head -n 1 | cut -c1-80)
        step=$(grep -o 'step_time_us = [0-9.]*' "$run" 2>/dev/null | tail -n 1 | awk '{print $3}')
        per_us=$( [ -n "$points" ] && [ -n "$step" ] && awk -v p="$points" -v s="$step" 'BEGIN {printf "%.0f", p / (s + 800)}' )
        printf '%-8s %-12s %-22s %-10s %-10s %s\n' "$corner" "$variant" "${figure:-none}" "${cpu:-none}" "${per_us:-none}" "$note"
        [ -n "$figure" ] || status=1
    done
done
exit $status
