#!/usr/bin/env bash
# Ladder convergence on the long test net
#
# Extracts tests/cases/nets/long.def with `gupi extract` at 50 and at 100 segments a branch,
# and simulates sg13g2_buf_8 at ss driving each ladder in ngspice, both receivers being the
# kit's sg13g2_buf_8 transistor netlists. The input transition is the second review case's
# 73 ps. Each run measures the far-end delay and slew for rise and fall at the kit Liberty's
# thresholds, and the script prints the difference of n = 50 from n = 100 in percent. It
# fails when a difference exceeds 0.5% or a figure is missing. The two runs go in parallel.
#
# usage: tests/cases/nets/ladder_convergence.sh [OUT_FOLDER], from the project root
#        (default build/nets/ladder_convergence). GUPI overrides build/cmake/gupi.
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/nets/ladder_convergence}
gupi=${GUPI:-build/cmake/gupi}
corner=ss
slew_ns=0.073
limit_pct=0.5
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Read the corner table
source "$here/../corner_table.sh"

# Read a value that gupi header prints
header_field() {
    "$gupi" header "$kit_lib" | awk -v name="$1" '$1 == name && $2 == "=" { print $3 }'
}

# Turn a percentage of the supply into volts
level() {
    awk -v v="$vdd" -v p="$1" 'BEGIN { print v * p / 100 }'
}

section=$(corner_field $corner model_section)
vdd=$(corner_field $corner vdd_V)
temperature=$(corner_field $corner temperature_C)
kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$(corner_field $corner kit_liberty).lib
for name in input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall \
    slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall slew_upper_threshold_pct_fall; do
    value=$(header_field $name)
    if [ -z "$value" ]; then
        echo "FAIL no $name in the header of $kit_lib"
        exit 1
    fi
    printf -v "$name" '%s' "$value"
done
if [ -z "$section" ] || [ -z "$vdd" ] || [ -z "$temperature" ]; then
    echo "FAIL cannot read corner $corner from corners/corners.table"
    exit 1
fi
ramp=$(awk -v s=$slew_ns -v l="$slew_lower_threshold_pct_rise" -v u="$slew_upper_threshold_pct_rise" \
    'BEGIN { printf "%.6gn", s * 100 / (u - l) }')

pids=()
for segments in 50 100; do
    echo "== gupi extract --segments $segments"
    "$gupi" extract --def "$here/long.def" --tech tech/sg13g2.tech --out "$out/n$segments" --segments $segments \
        > "$out/extract_$segments.txt" 2>&1 || { cat "$out/extract_$segments.txt"; echo "FAIL gupi extract"; exit 1; }
    grep -E "^(resistance_ohm|ground_fF|ladder_nodes) =" "$out/extract_$segments.txt" | sed 's/^/   /'
    ports=$(awk '$1 == ".subckt" && $2 == "long_ladder" { print NF - 2 }' "$out/n$segments/long.sp")
    if [ "$ports" != 3 ]; then
        echo "FAIL long_ladder in $out/n$segments/long.sp has ${ports:-no} ports, not driver, middle and far"
        exit 1
    fi

    echo "== ngspice $corner, n = $segments"
    "$gupi" simulate "$here/ladder_convergence.sp" --name "nets_long_ladder_${segments}_$corner" \
        --expect far_rise_delay,far_rise_slew,far_fall_delay,far_fall_slew \
        corner=$corner segments=$segments slew=${slew_ns}e-9 model_section="$section" forms="$out/n$segments/long.sp" \
        temperature="$temperature" vdd="$vdd" ramp="$ramp" \
        input_rise="$(level "$input_threshold_pct_rise")" output_rise="$(level "$output_threshold_pct_rise")" \
        input_fall="$(level "$input_threshold_pct_fall")" output_fall="$(level "$output_threshold_pct_fall")" \
        rise_from="$(level "$slew_lower_threshold_pct_rise")" rise_to="$(level "$slew_upper_threshold_pct_rise")" \
        fall_from="$(level "$slew_upper_threshold_pct_fall")" fall_to="$(level "$slew_lower_threshold_pct_fall")" \
        > "$out/ngspice_$segments.txt" 2>&1 &
    pids+=($!)
done
failed=0
for pid in "${pids[@]}"; do
    wait "$pid" || failed=1
done
if [ $failed -ne 0 ]; then
    cat "$out/ngspice_50.txt" "$out/ngspice_100.txt"
    echo "FAIL an ngspice run failed"
    exit 1
fi

echo "== far end of long at $corner, n = 50 against n = 100, limit ${limit_pct}%"
awk -v limit=$limit_pct '
    FNR == 1 { segments = (FILENAME ~ /_50\.txt$/) ? 50 : 100 }
    $2 == "=" && $1 ~ /^far_/ {
        if (NF == 3 && $3 ~ /^-?[0-9]+(\.[0-9]*)?([eE][-+]?[0-9]+)?$/) value[segments, $1] = $3
        else printf "%s:%d: garbled %s\n", FILENAME, FNR, $1
    }
    END {
        split("far_rise_delay far_rise_slew far_fall_delay far_fall_slew", names, " ")
        printf "%-16s %12s %12s %10s\n", "figure", "n50_ps", "n100_ps", "diff"
        status = 0
        for (i = 1; i <= 4; i++) {
            name = names[i]
            if (!((50, name) in value) || !((100, name) in value) || value[100, name] <= 0) {
                printf "%-16s MISS: no figure\n", name
                status = 1
                continue
            }
            percent = 100 * (value[50, name] - value[100, name]) / value[100, name]
            verdict = (percent > limit || percent < -limit) ? "MISS" : "pass"
            if (verdict == "MISS") status = 1
            printf "%-16s %12.3f %12.3f %+9.4f%% %s\n", name, value[50, name] * 1e12, value[100, name] * 1e12, percent, verdict
        }
        exit status
    }' "$out/ngspice_50.txt" "$out/ngspice_100.txt" | tee "$out/report.txt"
