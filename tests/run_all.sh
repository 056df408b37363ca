#!/usr/bin/env bash
# Runs every suite and the whole sign-off; ends with one line "N passed, N failed".
set -u
cd "$(dirname "$0")/.."
passed=0
failed=0

step() {
    local name=$1
    shift
    echo "== $name: $*"
    if "$@"; then
        passed=$((passed + 1))
        echo "== $name: pass"
    else
        failed=$((failed + 1))
        echo "== $name: FAIL"
    fi
}

step build make views taco-view
step tcltest make --no-print-directory unit-tcl
step pytest make --no-print-directory unit-py
step rules make --no-print-directory rules
step signoff-prims signoff run signoff/prims.toml
step signoff-taco signoff run signoff/taco.toml
step mim-value make --no-print-directory mim-value PYTHON="${PYTHON:-python3}"
step study make --no-print-directory study PYTHON="${PYTHON:-python3}"

echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
