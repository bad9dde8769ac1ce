#!/bin/bash
# Build and sign-off steps

set -u
cd "$(dirname "$0")/.."
passed=0
failed=0

# Run one step, time it and count it
step() {
    local name=$1
    shift
    echo "tests: $name"
    local TIMEFORMAT="tests: $name took %0R s wall and %0U s user, %0S s system CPU"
    if time "$@"; then
        passed=$((passed + 1))
        echo "tests: $name passed"
    else
        failed=$((failed + 1))
        echo "tests: $name FAILED"
    fi
}

step netlists make netlists
step layouts make layout
step model make model
step "trim procedure tests" tclsh tests/all.tcl

# Sign off every configuration of the project
for config in signoff/*.toml; do
    case $config in
        *.limits.toml) continue ;;
    esac
    step "signoff run $config" signoff run "$config"
done

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
