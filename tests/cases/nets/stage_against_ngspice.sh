#!/usr/bin/env bash
# Stage figures of the long test net against ngspice
#
# Extracts tests/cases/nets/long.def with `gupi extract`, simulates sg13g2_buf_8 driving the
# ladder in ngspice at ss and ff with the kit's transistor netlists as both receivers, and
# measures delay and slew at the driver pin, the middle sink and the far sink for both output
# edges. It then runs `gupi stage` on the same net for each corner and edge and prints the
# current-source (csm) and Thevenin figures against ngspice, in ps and in percent. A figure
# misses when it is off by more than 5% of ngspice or 2 ps, the larger. The script fails when a
# figure is missing or a csm figure misses. The two corners simulate in parallel.
#
# usage: tests/cases/nets/stage_against_ngspice.sh [OUT_FOLDER], from the project root
#        (default build/nets/stage_against_ngspice). GUPI overrides build/cmake/gupi, and
#        DRIVER the folder of the driver tables (default build/driver).
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/nets/stage_against_ngspice}
gupi=${GUPI:-build/cmake/gupi}
driver=${DRIVER:-build/driver}
slew_ns=0.073
mkdir -p "$out"
out=$(cd "$out" && pwd)

# Read the corner table
source "$here/../corner_table.sh"

# Read a value that gupi header prints
header_field() {
    "$gupi" header "$1" | awk -v name="$2" '$1 == name && $2 == "=" { print $3 }'
}

# Turn a percentage of the supply into volts
level() {
    awk -v v="$1" -v p="$2" 'BEGIN { print v * p / 100 }'
}

echo "== gupi extract"
"$gupi" extract --def "$here/long.def" --tech tech/sg13g2.tech --out "$out/long" > "$out/extract.txt" 2>&1 ||
    { cat "$out/extract.txt"; echo "FAIL gupi extract"; exit 1; }
grep -E "^(resistance_ohm|ground_fF|ladder_nodes) =" "$out/extract.txt" | sed 's/^/   /'
ports=$(awk '$1 == ".subckt" && $2 == "long_ladder" { print NF - 2 }' "$out/long/long.sp")
if [ "$ports" != 3 ]; then
    echo "FAIL long_ladder in $out/long/long.sp has ${ports:-no} ports, not driver, middle and far"
    exit 1
fi

pids=()
for corner in ss ff; do
    section=$(corner_field $corner model_section)
    vdd=$(corner_field $corner vdd_V)
    temperature=$(corner_field $corner temperature_C)
    kit_lib=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/$(corner_field $corner kit_liberty).lib
    if [ -z "$section" ] || [ -z "$vdd" ] || [ -z "$temperature" ]; then
        echo "FAIL cannot read corner $corner from corners/corners.table"
        exit 1
    fi
    for name in input_threshold_pct_rise input_threshold_pct_fall output_threshold_pct_rise output_threshold_pct_fall \
        slew_lower_threshold_pct_rise slew_upper_threshold_pct_rise slew_lower_threshold_pct_fall \
        slew_upper_threshold_pct_fall slew_derate_from_library; do
        value=$(header_field "$kit_lib" $name)
        if [ -z "$value" ]; then
            echo "FAIL no $name in the header of $kit_lib"
            exit 1
        fi
        printf -v "$name" '%s' "$value"
    done
    echo "$slew_derate_from_library" > "$out/derate_$corner"
    ramp=$(awk -v s=$slew_ns -v l="$slew_lower_threshold_pct_rise" -v u="$slew_upper_threshold_pct_rise" \
        -v d="$slew_derate_from_library" 'BEGIN { printf "%.6gn", s * d * 100 / (u - l) }')

    echo "== ngspice $corner"
    "$gupi" simulate "$here/stage_against_ngspice.sp" --name "nets_long_stage_$corner" \
        --expect pin_rise_delay,pin_rise_slew,pin_fall_delay,pin_fall_slew,middle_rise_delay,middle_rise_slew,middle_fall_delay,middle_fall_slew,far_rise_delay,far_rise_slew,far_fall_delay,far_fall_slew \
        corner=$corner slew=${slew_ns}e-9 model_section="$section" forms="$out/long/long.sp" \
        temperature="$temperature" vdd="$vdd" ramp="$ramp" \
        input_rise="$(level "$vdd" "$input_threshold_pct_rise")" output_rise="$(level "$vdd" "$output_threshold_pct_rise")" \
        input_fall="$(level "$vdd" "$input_threshold_pct_fall")" output_fall="$(level "$vdd" "$output_threshold_pct_fall")" \
        rise_from="$(level "$vdd" "$slew_lower_threshold_pct_rise")" rise_to="$(level "$vdd" "$slew_upper_threshold_pct_rise")" \
        fall_from="$(level "$vdd" "$slew_upper_threshold_pct_fall")" fall_to="$(level "$vdd" "$slew_lower_threshold_pct_fall")" \
        > "$out/ngspice_$corner.txt" 2>&1 &
    pids+=($!)
done
failed=0
for pid in "${pids[@]}"; do
    wait "$pid" || failed=1
done
if [ $failed -ne 0 ]; then
    cat "$out/ngspice_ss.txt" "$out/ngspice_ff.txt"
    echo "FAIL an ngspice run failed"
    exit 1
fi

for corner in ss ff; do
    for edge in rise fall; do
        echo "== gupi stage $corner $edge"
        "$gupi" stage --lib lib/$corner/sg13g2_buf_8.lib --cell sg13g2_buf_8 --from A --edge $edge --slew $slew_ns \
            --spef "$out/long/long.spef" --net long --driver "$driver" > "$out/stage_${corner}_$edge.txt" 2>&1 ||
            { cat "$out/stage_${corner}_$edge.txt"; echo "FAIL gupi stage $corner $edge"; exit 1; }
    done
done

for corner in ss ff; do
    echo "== OpenSTA $corner"
    CASE_SLEW_NS=$slew_ns CASE_LIBRARY=build/lib/gupi_$corner.lib CASE_SPEF="$out/long/long.spef" \
        sta -no_init -no_splash -exit "$here/opensta_long.tcl" > "$out/opensta_$corner.txt" 2>&1
    if grep -q -i -E "^(error|warning)" "$out/opensta_$corner.txt"; then
        cat "$out/opensta_$corner.txt"
        echo "FAIL OpenSTA on the long net at $corner"
        exit 1
    fi
done

echo "== long at ${slew_ns} ns, gupi against ngspice, bound 5% or 2 ps"
status=0
for corner in ss ff; do
    for edge in rise fall; do
        awk -v corner=$corner -v edge=$edge -v derate="$(cat "$out/derate_$corner")" '
            FILENAME ~ /ngspice_/ && $2 == "=" { spice[$1] = $3; next }
            FILENAME ~ /stage_/ && $2 == "=" { gupi[$1] = $3 }
            FILENAME ~ /opensta_/ && $2 == "=" { gupi[$1] = $3 * 1e12 }
            END {
                split("pin middle far", nodes, " ")
                gupi_name["middle"] = "sink_u_sink_1:A_"
                gupi_name["far"] = "sink_u_sink_2:A_"
                gupi_name["pin"] = "pin_"
                status = 0
                for (n = 1; n <= 3; n++) {
                    for (f = 1; f <= 2; f++) {
                        figure = f == 1 ? "delay" : "slew"
                        key = nodes[n] "_" edge "_" figure
                        if (!(key in spice) || spice[key] !~ /^-?[0-9.]+([eE][-+]?[0-9]+)?$/) {
                            printf "%s %s %s MISS: no ngspice figure\n", corner, edge, key
                            status = 1
                            continue
                        }
                        reference = spice[key] * 1e12
                        if (figure == "slew") reference /= derate
                        bound = reference * 0.05 > 2 ? reference * 0.05 : 2
                        split("csm thevenin dmp_ceff_elmore dmp_ceff_two_pole arnoldi", models, " ")
                        for (m = 1; m <= 5; m++) {
                            model = models[m]
                            if (m <= 2) name = (m == 1 ? "csm_" : "") gupi_name[nodes[n]] figure "_ps"
                            else name = model "_" nodes[n] "_" edge "_" figure
                            if (!(name in gupi)) {
                                printf "%s %s %s %s MISS: no gupi figure %s\n", corner, edge, key, model, name
                                status = 1
                                continue
                            }
                            error = gupi[name] - reference
                            verdict = (error > bound || -error > bound) ? "MISS" : "pass"
                            if (verdict == "MISS" && m == 1) status = 1
                            printf "%-3s %-5s %-13s %-17s %10.2f %10.2f %+9.2f %+8.2f%% %s\n", corner, edge,
                                nodes[n] "_" figure, model, reference, gupi[name], error, 100 * error / reference, verdict
                        }
                    }
                }
                exit status
            }' "$out/ngspice_$corner.txt" "$out/stage_${corner}_$edge.txt" "$out/opensta_$corner.txt" || status=1
    done
done | tee "$out/report.txt"
if grep -q "MISS" "$out/report.txt" && grep "MISS" "$out/report.txt" | grep -q " csm "; then
    echo "FAIL a csm figure misses its bound"
    exit 1
fi
if grep -q "no ngspice figure\|no gupi figure" "$out/report.txt"; then
    echo "FAIL a figure is missing"
    exit 1
fi
echo "PASS every csm figure within its bound"
