#!/usr/bin/env bash
# Test command of the project

set -u
cd "$(dirname "$0")/.."
mkdir -p build/ci
passed=0
failed=0
failures=()

# Run one stage, time it and count it
stage() {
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
    if [ "$status" = pass ]; then
        passed=$((passed + 1))
    else
        failed=$((failed + 1))
        failures+=("$name")
    fi
}

# Add up the counts that a test script printed
count_tests() {
    local name=$1
    local line
    line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "build/ci/$name.out" | tail -n 1)
    if [ -z "$line" ]; then
        echo "== $name printed no count line"
        failed=$((failed + 1))
        failures+=("$name count")
        return
    fi
    passed=$((passed + $(echo "$line" | cut -d' ' -f1)))
    failed=$((failed + $(echo "$line" | cut -d' ' -f3)))
}

# Build every view and layout from source
stage generated make generated
stage netlist make netlist
stage layout make layout
stage extract make extract

# Run the tool's tests
for test in tests/test_*.tcl; do
    name=$(basename "$test" .tcl)
    stage "$name" tclsh "$test"
    count_tests "$name"
done

# Run the agreement check and the sign-off
stage trip_code make check
stage signoff_brownout signoff run signoff/brownout.toml
stage signoff_ldo signoff run signoff/ldo.toml

echo "== open items (signoff/pending)"
cat signoff/pending

if [ ${#failures[@]} -gt 0 ]; then
    echo "== failed: ${failures[*]}"
fi
echo "$passed passed, $failed failed"
[ "$failed" -eq 0 ]
