#!/usr/bin/env bash
# Tests of the wire hand check, with stand-ins for gupi that print chosen figures
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0

# Write a stand-in gupi that prints the given resistance and ground figures
stand_in() {
    local path=$work/$1
    cat > "$path" <<STAND_IN
#!/usr/bin/env bash
echo "resistance_ohm = $2"
echo "ground_area_fF = 10.752"
echo "ground_fringe_fF = 166.388"
echo "ground_fF = $3"
STAND_IN
    chmod +x "$path"
    echo "$path"
}

# Run the hand check and compare its exit status with the expected one
expect() {
    local name=$1 want=$2 gupi=$3
    "$here/hand_check.sh" "$gupi" > "$work/$name.out" 2>&1
    local got=$?
    if [ "$got" -eq "$want" ]; then
        echo "pass $name (exit $got)"
    else
        echo "FAIL $name: exit $got, expected $want"
        cat "$work/$name.out"
        failures=$((failures + 1))
    fi
}

echo "== hand check tests"
expect inside_above 0 "$(stand_in inside_above 1376.3 177.14)"
expect inside_below 0 "$(stand_in inside_below 1373.7 177.14)"
expect past_above 1 "$(stand_in past_above 1376.5 177.14)"
expect past_below 1 "$(stand_in past_below 1373.5 177.14)"
expect ground_past 1 "$(stand_in ground_past 1375 177.33)"
expect garbled 1 "$(stand_in garbled 13x75 177.14)"
expect missing 1 "$(stand_in missing '' 177.14)"
cat > "$work/crash" <<'CRASH'
#!/usr/bin/env bash
exit 3
CRASH
chmod +x "$work/crash"
expect crash 1 "$work/crash"
echo "$((8 - failures)) passed, $failures failed"
exit $((failures > 0))
