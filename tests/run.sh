#!/usr/bin/env bash
# Test command of the project

set -u
cd "$(dirname "$0")/.."
mkdir -p build/ci
passed=0
failed=0
failures=()

# Run one stage and time it, leaving its result in status
run_stage() {
    local name=$1
    shift
    local start=$SECONDS
    echo "== stage $name"
    if "$@" >"build/ci/$name.out" 2>&1; then
        status=pass
    else
        status=fail
    fi
    cat "build/ci/$name.out"
    echo "== stage $name: $status in $((SECONDS - start)) s"
}

# Run one stage and count it as one step
stage() {
    run_stage "$@"
    if [ "$status" = pass ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        failures+=("$1")
    fi
}

# Run a test script and add up the counts it printed
test_stage() {
    local name=$1
    local line
    run_stage "$@"
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "build/ci/$name.out" | tail -n 1)
    if [ -z "$line" ]; then
        echo "== $name printed no count line"
        failed=$((failed + 1))
        failures+=("$name")
        return
    fi
    passed=$((passed + $(echo "$line" | cut -d' ' -f1)))
    failed=$((failed + $(echo "$line" | cut -d' ' -f3)))
    if [ "$status" = fail ] && [ "$(echo "$line" | cut -d' ' -f3)" -eq 0 ]; then
        echo "== $name exited with an error after counting no failure"
        failed=$((failed + 1))
    fi
    if [ "$(echo "$line" | cut -d' ' -f3)" -gt 0 ] || [ "$status" = fail ]; then
        failures+=("$name")
    fi
}

# Build the gm/ID tables, then every view and layout from source
stage tables make tables
stage generated make generated
stage netlist make netlist
stage layout make layout
stage extract make extract

# Run the tool's tests
for test in tests/test_*.tcl; do
    test_stage "$(basename "$test" .tcl)" tclsh "$test"
done

# Run the agreement check and the sign-off
stage trip_code make check
stage check_gm make check-gm
stage guard_ring make check-guard-ring
stage signoff_brownout signoff run signoff/brownout.toml
stage signoff_ldo signoff run signoff/ldo.toml

echo "== open items (signoff/pending)"
cat signoff/pending

echo "== known misses of the tests, which do not fail CI"
grep -h '^known miss:' build/ci/*.out || echo "none"

if [ ${#failures[@]} -gt 0 ]; then
    echo "== failed: ${failures[*]}"
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
