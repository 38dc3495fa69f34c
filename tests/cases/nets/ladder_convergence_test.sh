#!/usr/bin/env bash
# Tests of the ladder convergence check, with stand-ins for gupi that print chosen figures
#
# usage: tests/cases/nets/ladder_convergence_test.sh, from the project root
set -uo pipefail
here=$(cd "$(dirname "$0")" && pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
failures=0
count=0
base="far_rise_delay = 2e-10
far_rise_slew = 2e-10
far_fall_delay = 2e-10
far_fall_slew = 2e-10"

# Write a stand-in gupi whose simulate prints the given text for n = 50, and base for n = 100
stand_in() {
    local folder=$work/$1
    mkdir -p "$folder"
    printf '%s\n' "$2" > "$folder/n50"
    printf '%s\n' "$base" > "$folder/n100"
    echo "u_driver_X u_sink_1_A u_sink_2_A" > "$folder/ports"
    cat > "$folder/gupi" <<'STAND_IN'
#!/usr/bin/env bash
here=$(dirname "$0")
case $1 in
header)
    printf '%s\n' "input_threshold_pct_rise = 50" "input_threshold_pct_fall = 50" \
        "output_threshold_pct_rise = 50" "output_threshold_pct_fall = 50" \
        "slew_lower_threshold_pct_rise = 20" "slew_upper_threshold_pct_rise = 80" \
        "slew_lower_threshold_pct_fall = 20" "slew_upper_threshold_pct_fall = 80"
    ;;
extract)
    if [ -f "$here/extract_fails" ]; then echo "extract: no such net"; exit 1; fi
    while [ $# -gt 0 ]; do
        if [ "$1" = --out ]; then out=$2; fi
        shift
    done
    mkdir -p "$out"
    echo ".subckt long_ladder $(cat "$here/ports")" > "$out/long.sp"
    echo "resistance_ohm = 1378.99"
    ;;
simulate)
    case " $* " in
    *_ladder_50_*) cat "$here/n50" ;;
    *) cat "$here/n100" ;;
    esac
    if [ -f "$here/simulate_fails" ]; then exit 1; fi
    ;;
esac
STAND_IN
    chmod +x "$folder/gupi"
    echo "$folder"
}

# Run the check and compare its exit status and a line of its output with the expected ones
expect() {
    local name=$1 want=$2 line=$3 folder=$4
    count=$((count + 1))
    GUPI=$folder/gupi "$here/ladder_convergence.sh" "$folder/out" > "$folder/output.txt" 2>&1
    local got=$?
    if [ "$got" -eq "$want" ] && grep -E -q "$line" "$folder/output.txt"; then
        echo "pass $name (exit $got)"
    else
        echo "FAIL $name: exit $got, expected $want and a line matching '$line'"
        cat "$folder/output.txt"
        failures=$((failures + 1))
    fi
}

# Replace one figure of the base text
with() {
    printf '%s\n' "$base" | sed "s/^$1 = .*/$1 = $2/"
}

echo "== ladder convergence check tests"
expect equal 0 "far_fall_slew .* pass" "$(stand_in equal "$base")"
expect inside_above 0 "far_rise_delay .*\+0\.4900% pass" "$(stand_in inside_above "$(with far_rise_delay 2.0098e-10)")"
expect inside_below 0 "far_fall_slew .*-0\.4900% pass" "$(stand_in inside_below "$(with far_fall_slew 1.9902e-10)")"
expect past_above 1 "far_rise_delay .*\+0\.5100% MISS" "$(stand_in past_above "$(with far_rise_delay 2.0102e-10)")"
expect past_below 1 "far_fall_slew .*-0\.5100% MISS" "$(stand_in past_below "$(with far_fall_slew 1.9898e-10)")"
expect past_above_slew 1 "far_rise_slew .*\+0\.5100% MISS" "$(stand_in past_above_slew "$(with far_rise_slew 2.0102e-10)")"
expect past_below_delay 1 "far_fall_delay .*-0\.5100% MISS" "$(stand_in past_below_delay "$(with far_fall_delay 1.9898e-10)")"
expect garbled 1 "ngspice_50.txt:2: garbled far_rise_slew" "$(stand_in garbled "$(with far_rise_slew 2.0x-10)")"
expect missing 1 "far_fall_delay +MISS: no figure" "$(stand_in missing "$(printf '%s\n' "$base" | grep -v far_fall_delay)")"
folder=$(stand_in zero_reference "$base")
printf '%s\n' "$base" | sed 's/^far_rise_delay = .*/far_rise_delay = 0/' > "$folder/n100"
expect zero_reference 1 "far_rise_delay +MISS: no figure" "$folder"
folder=$(stand_in simulate_fails "$base")
touch "$folder/simulate_fails"
expect simulate_fails 1 "FAIL an ngspice run failed" "$folder"
folder=$(stand_in extract_fails "$base")
touch "$folder/extract_fails"
expect extract_fails 1 "FAIL gupi extract" "$folder"
folder=$(stand_in neighbour_port "$base")
echo "u_driver_X u_sink_1_A u_sink_2_A neighbour" > "$folder/ports"
expect neighbour_port 1 "has 4 ports" "$folder"
echo "$((count - failures)) passed, $failures failed"
exit $((failures > 0))
