#!/usr/bin/env bash
# Runs every suite and the whole sign-off; ends with one line "N passed, N failed".
# After the build, the sign-off of cuarel_taco runs in the background, in its own folder, beside
# the other steps, on 12 job slots: signoff shares them among its planted faults, and with 8 the
# half-width fault's three tuning runs would go two at a time. Every step prints its wall and
# CPU time (its own and its children's), and the table at the end lists them.
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0
mkdir -p build/steps
rm -f build/steps/*

# CPU seconds of this shell's finished children into CPU, from bash's times; times runs in the
# shell itself, since a subshell has children of its own
children_cpu() {
    local file=build/steps/.times.$BASHPID
    times > "$file"
    CPU=$(tail -n 1 "$file" | awk '{ total = 0
        for (i = 1; i <= 2; i++) { split($i, part, "m"); total += part[1] * 60 + part[2] }
        printf "%.1f", total }')
    rm -f "$file"
}

# step NAME COMMAND...: runs it and writes build/steps/NAME with its result and times
step() {
    local name=$1
    shift
    local start cpu result
    start=$(date +%s)
    children_cpu
    cpu=$CPU
    echo "== $name: $*"
    if "$@"; then result=pass; else result=FAIL; fi
    local wall=$(( $(date +%s) - start ))
    local used
    children_cpu
    used=$(awk -v a="$CPU" -v b="$cpu" 'BEGIN { printf "%.1f", (a - b) / 60 }')
    echo "$result $wall $used" > "build/steps/$name"
    echo "== $name: $result (wall $wall s, CPU $used min)"
}

# background NAME COMMAND...: the step in a subshell, its output in build/steps/NAME.log
background() {
    local name=$1
    ( step "$@" ) > "build/steps/$name.log" 2>&1 &
}

step build make views taco-view
taco=0
if [ "$(cut -d' ' -f1 build/steps/build)" = pass ]; then
    background signoff-taco signoff run -j 12 signoff/taco.toml
    taco=1
fi
step tcltest make --no-print-directory unit-tcl
step pytest make --no-print-directory unit-py
step rules make --no-print-directory rules
step signoff-prims signoff run signoff/prims.toml
step mim-value make --no-print-directory mim-value PYTHON="${PYTHON:-python3}"
step study make --no-print-directory study PYTHON="${PYTHON:-python3}"
# The view check's four ngspice runs take about 0.75 GB each. They start once taco's OTA and
# headroom runs have written their figures, or its sign-off has ended: each OTA run holds up to
# 6 GB, and beside them the check's runs were killed for memory (run C4 of doc/taco.md). They
# yield the cores to taco's tuning runs, the longest path, and run in those that the
# half-width fault's three top points leave free.
until [ $taco -eq 0 ] || [ -f build/steps/signoff-taco ] || \
      [ "$(ls build/signoff/taco/spec/ota/*/post.log build/signoff/taco/spec/headroom/*/post.log 2>/dev/null | wc -l)" -ge 6 ]; do
    sleep 10
done
# The check leaves out its THD point here, whose full extraction costs about 19 CPU-min;
# `make view-check` runs it outside CI.
step view-check nice -n 19 make --no-print-directory view-check PYTHON="${PYTHON:-python3}" \
    CHECK_BENCHES="tuning startup"
wait
for name in signoff-taco; do
    [ -f "build/steps/$name.log" ] && cat "build/steps/$name.log"
done

echo
echo "== steps: result, wall s, CPU min"
for name in build signoff-taco view-check tcltest pytest rules signoff-prims mim-value study; do
    if [ -f "build/steps/$name" ]; then
        read -r result wall used < "build/steps/$name"
    else
        result="FAIL (not run)"; wall=-; used=-
    fi
    printf '%-14s %-6s %6s %8s\n' "$name" "$result" "$wall" "$used"
    case $result in pass) passed=$((passed + 1)) ;; *) failed=$((failed + 1)) ;; esac
done
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
