#!/usr/bin/env bash
# Read the SPEF that gupi's writer gives for top.v into OpenSTA with the merged tt library.
# Fails when OpenSTA prints a warning or an error, or when its wire capacitance of a net is
# not the ground plus coupling capacitance that gupi nets reads from the same file. Then reads
# the file again with -keep_capacitive_coupling, and once with the coupling capacitor taken
# out of net in, to check how OpenSTA counts a coupling capacitor listed in both nets.
#
# usage: tests/cases/spef/read_with_opensta.sh [OUT_FOLDER], from the project root after
# `make merge` (or `make merge MERGE_FROM=lib`)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
out=${1:-build/cases/spef}
library=build/lib/gupi_tt.lib
gupi=build/cmake/gupi
mkdir -p "$out"

for file in "$library" "$gupi"; do
    if [ ! -e "$file" ]; then
        echo "no $file: build gupi and run make merge first"
        exit 1
    fi
done

# Run OpenSTA on one SPEF and stop on any warning or error
read_with_sta() {
    local name=$1 spef=$2 options=$3
    CASE_LIBRARY=$library CASE_SPEF=$spef CASE_SPEF_OPTIONS=$options \
        sta -no_init -no_splash -exit "$here/read_spef.tcl" > "$out/sta_$name.txt" 2>&1
    if grep -q -i -E "warning|error" "$out/sta_$name.txt"; then
        cat "$out/sta_$name.txt"
        echo "FAIL: OpenSTA printed a warning or an error reading $spef $options"
        exit 1
    fi
}

# Print each net's wire capacitance in fF from a report
wire_capacitance() {
    awk '$1 == "Net" { net = $2 } /Wire capacitance:/ { split($3, range, "-"); print net, range[1] }' "$1"
}

# Print each net's ground plus coupling capacitance in fF from gupi nets, with how far it may
# lie from the file's value: gupi prints 6 significant digits, so half a unit of the last
# digit of each of the two terms
expected_capacitance() {
    awk 'function half_unit(value,    exponent, digits) {
            if (value == 0) return 0
            exponent = log(value < 0 ? -value : value) / log(10)
            digits = int(exponent)
            if (digits > exponent) digits--
            return 0.5 * 10 ^ (digits - 5)
        }
        $1 == "net" { net = $3 }
        $1 == "ground_fF" { ground = $3 }
        $1 == "coupling_fF" { print net, ground + $3, half_unit(ground) + half_unit($3) }' "$1"
}

# Compare OpenSTA's wire capacitance with the expected value of each net. OpenSTA prints 6
# decimals, which adds half a unit of the sixth decimal to the expected value's own rounding.
compare() {
    local report=$1 expected=$2
    awk 'NR == FNR { expected[$1] = $2; tolerance[$1] = $3 + 0.5e-6; next }
        {
            if (!($1 in expected)) { print "FAIL: no expected capacitance of net " $1; failed = 1; next }
            difference = $2 - expected[$1]
            if (difference < 0) difference = -difference
            verdict = difference <= tolerance[$1] ? "ok" : "FAIL"
            if (verdict == "FAIL") failed = 1
            printf "  %-4s opensta %10.6f fF  expected %10.6f fF  tolerance %.1e  %s\n",
                $1, $2, expected[$1], tolerance[$1], verdict
            ++count
        }
        END { if (count != 3) { print "FAIL: " count " nets reported, 3 expected"; failed = 1 } exit failed }' \
        "$expected" <(wire_capacitance "$report")
}

echo "== gupi nets"
"$gupi" nets --spef "$here/top.spef" | tee "$out/nets.txt"
expected_capacitance "$out/nets.txt" > "$out/expected.txt"

echo "== OpenSTA reads top.spef"
read_with_sta default "$here/top.spef" ""
cat "$out/sta_default.txt"
compare "$out/sta_default.txt" "$out/expected.txt"

echo "== OpenSTA reads top.spef with -keep_capacitive_coupling"
read_with_sta keep "$here/top.spef" "-keep_capacitive_coupling"
compare "$out/sta_keep.txt" "$out/expected.txt"

echo "== OpenSTA reads top.spef without the coupling entry of net in"
grep -v "^4 in:1 mid:1 " "$here/top.spef" > "$out/one_side.spef"
if cmp -s "$here/top.spef" "$out/one_side.spef"; then
    echo "FAIL: top.spef has no coupling entry '4 in:1 mid:1' to take out"
    exit 1
fi
read_with_sta one_side "$out/one_side.spef" ""
"$gupi" nets --spef "$out/one_side.spef" > "$out/nets_one_side.txt"
expected_capacitance "$out/nets_one_side.txt" > "$out/expected_one_side.txt"
compare "$out/sta_one_side.txt" "$out/expected_one_side.txt"

echo "PASS: OpenSTA read the writer's SPEF with no warning, each coupling counted once in each net that lists it"
