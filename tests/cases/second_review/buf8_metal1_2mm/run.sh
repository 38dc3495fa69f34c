#!/usr/bin/env bash
# Second review, case 2: sink slew of sg13g2_buf_8 on 2 mm of Metal1.
# Simulates the transistor driver on the ladder in ngspice at ss and ff, runs
# OpenSTA's delay calculators on the same net with gupi's merged library, and
# prints each calculator's error. The errors are findings, not a gate: the run
# fails only when a simulation or a report cannot be read.
#
# usage: run.sh [OUT_FOLDER], from the project root after `make merge`
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/cases/second_review/buf8_metal1_2mm}
slew_ns=0.073
mkdir -p "$out"
out=$(cd "$out" && pwd)

echo "== ladder"
tclsh "$here/make_ladder.tcl" "$out"

# Read the corner table
source "$here/../../corner_table.sh"

# Read a value that gupi header prints
header_field() {
    build/cmake/gupi header "$1" | awk -v name="$2" '$1 == name { print $3 }'
}

: > "$out/values.txt"
for corner in ss ff; do
    section=$(corner_field $corner model_section)
    vdd=$(corner_field $corner vdd_V)
    temperature=$(corner_field $corner temperature_C)
    kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$(corner_field $corner kit_liberty).lib
    lower=$(header_field "$kit_lib" slew_lower_threshold_pct_rise)
    upper=$(header_field "$kit_lib" slew_upper_threshold_pct_rise)
    delay_pct=$(header_field "$kit_lib" input_threshold_pct_rise)
    if [ -z "$section" ] || [ -z "$lower" ] || [ -z "$upper" ] || [ -z "$delay_pct" ]; then
        echo "cannot read the corner table or the kit header for $corner"
        exit 1
    fi
    ramp=$(awk -v s=$slew_ns -v l=$lower -v u=$upper 'BEGIN { printf "%.6gn", s * 100 / (u - l) }')

    for edge in rise fall; do
        echo "== ngspice $corner $edge"
        if [ $edge = rise ]; then start=0; end=$vdd; from=$lower; to=$upper; edge_word=RISE
        else start=$vdd; end=0; from=$upper; to=$lower; edge_word=FALL; fi
        build/cmake/gupi simulate "$here/stage.sp" --name "buf8_metal1_${corner}_$edge" \
            --expect pin_delay,pin_slew,far_delay,far_slew \
            corner=$corner slew=${slew_ns}e-9 model_section=$section ladder=$out/ladder.sp \
            temperature=$temperature vdd=$vdd start_level=$start end_level=$end ramp=$ramp edge=$edge_word \
            half=$(awk -v v=$vdd -v p=$delay_pct 'BEGIN { print v * p / 100 }') \
            slew_from=$(awk -v v=$vdd -v p=$from 'BEGIN { print v * p / 100 }') \
            slew_to=$(awk -v v=$vdd -v p=$to 'BEGIN { print v * p / 100 }') > "$out/ngspice_${corner}_$edge.txt"
        awk -v corner=$corner -v edge=$edge '$2 == "=" && NF == 3 { print corner, "ngspice_" edge "_" $1, $3 }' \
            "$out/ngspice_${corner}_$edge.txt" >> "$out/values.txt"
    done

    echo "== OpenSTA $corner"
    CASE_CORNER=$corner CASE_SLEW_NS=$slew_ns CASE_LIBRARY=build/lib/gupi_$corner.lib CASE_SPEF=$out/top.spef \
        sta -no_init -no_splash -exit "$here/stage.tcl" > "$out/sta_$corner.txt" 2>&1
    if grep -q -i -E "^(error|warning)" "$out/sta_$corner.txt"; then
        cat "$out/sta_$corner.txt"
        exit 1
    fi
    awk -v corner=$corner '$2 == "=" && NF == 3 { print corner, $1, $3 }' "$out/sta_$corner.txt" >> "$out/values.txt"
    if [ "$(grep -c "^$corner [a-z_]*_\(pin\|far\)_" "$out/values.txt")" -ne 32 ]; then
        echo "missing figures at $corner"
        exit 1
    fi
done

echo "== errors against ngspice, input transition $slew_ns ns"
awk '
    $2 ~ /^ngspice_/ { split($2, part, "ngspice_"); reference[$1 " " part[2]] = $3; next }
    { rows[++count] = $0 }
    END {
        printf "%-6s %-18s %-22s %10s %10s %8s\n", "corner", "calculator", "figure", "sta_ps", "spice_ps", "error"
        for (i = 1; i <= count; i++) {
            split(rows[i], field, " ")
            name = field[2]
            for (calc = 0; calc < 3; calc++) {
                prefix = calc == 0 ? "dmp_ceff_elmore_" : calc == 1 ? "dmp_ceff_two_pole_" : "arnoldi_"
                if (index(name, prefix) == 1) { calculator = substr(prefix, 1, length(prefix) - 1); figure = substr(name, length(prefix) + 1) }
            }
            spice = reference[field[1] " " figure]
            printf "%-6s %-18s %-22s %10.1f %10.1f %7.1f%%\n", field[1], calculator, figure, field[3] * 1e12, spice * 1e12, 100 * (field[3] - spice) / spice
        }
    }' "$out/values.txt" | tee "$out/report.txt"
