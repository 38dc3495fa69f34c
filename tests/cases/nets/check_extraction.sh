#!/usr/bin/env bash
# Extraction of the test nets, in CI
#
# For each test net: extracts it twice and compares the bytes, and has OpenSTA read its SPEF
# onto the Verilog with no warning. Fails on any difference, warning or missing report.
#
# usage: check_extraction.sh [LIBRARY], from the project root after `make merge`
# (default build/lib/gupi_tt.lib)
set -euo pipefail
here=$(cd "$(dirname "$0")" && pwd)
gupi=${GUPI:-build/cmake/gupi}
library=${1:-build/lib/gupi_tt.lib}
out=build/nets
tech=tech/sg13g2.tech

for net in short long coupled branched; do
    echo "== extract $net twice"
    rm -rf "$out/$net" "$out/$net.again"
    mkdir -p "$out"
    "$gupi" extract --def "$here/$net.def" --tech "$tech" --out "$out/$net" > "$out/$net.log" 2>&1
    "$gupi" extract --def "$here/$net.def" --tech "$tech" --out "$out/$net.again" >> "$out/$net.log" 2>&1
    if ! diff -r -q "$out/$net" "$out/$net.again"; then
        echo "two extractions of $net differ"
        exit 1
    fi

    echo "== OpenSTA reads $net.spef"
    CASE_NET=$net CASE_LIBRARY=$library CASE_SPEF=$out/$net/$net.spef \
        sta -no_init -no_splash -exit "$here/link.tcl" > "$out/$net.sta.txt" 2>&1
    if grep -E -i "warning|error" "$out/$net.sta.txt"; then
        echo "OpenSTA printed a warning or an error on $net.spef"
        exit 1
    fi
    grep -q "^Net $net" "$out/$net.sta.txt" || { echo "OpenSTA printed no report of net $net"; exit 1; }
done
