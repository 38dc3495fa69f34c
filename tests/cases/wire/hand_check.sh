#!/usr/bin/env bash
# Hand check of the wire builder on SG13G2
#
# Runs `gupi rc` on the committed tech/sg13g2.tech for 2 mm of minimum-width Metal1
# and compares each figure with its hand value below. Fails on any figure off by more
# than 0.1%, and on a missing or unparsed figure.
#
# Hand values, from the constants of tech/sg13g2.tech:
#   Metal1 RESISTANCE 0.11 ohm per square, WIDTH 160 nm, INTRINSIC 0.0336 fF/um2 and 0.041597 fF/um
#   resistance_ohm = 0.11 x 2000 / 0.16                          = 1375
#   ground_area_fF = 0.0336 x 0.16 x 2000                        = 10.752
#   ground_fringe_fF = 2 x 0.041597 x 2000                       = 166.388
#   ground_fF = (0.0336 x 0.16 + 2 x 0.041597) x 2000             = 177.14
#
# usage: hand_check.sh [GUPI], from the project root (default build/cmake/gupi)
set -euo pipefail
gupi=${1:-build/cmake/gupi}

echo "== gupi rc on 2 mm of minimum-width Metal1"
if ! output=$("$gupi" rc --tech tech/sg13g2.tech --layer Metal1 --width 0.16 --length 2000); then
    echo "MISS gupi rc failed"
    exit 1
fi
echo "$output"

failed=0
# Compare one figure with its hand value
check() {
    local name=$1 hand=$2
    local value
    value=$(printf '%s\n' "$output" | awk -v name="$name" '$1 == name && $2 == "=" && NF == 3 { print $3 }')
    if ! printf '%s' "$value" | grep -Eq '^-?[0-9.]+([eE][-+]?[0-9]+)?$'; then
        echo "MISS $name: no number printed"
        failed=1
        return
    fi
    if awk -v v="$value" -v h="$hand" 'BEGIN { d = (v - h) / h; exit !(d <= 0.001 && d >= -0.001) }'; then
        echo "pass $name = $value against the hand value $hand"
    else
        echo "MISS $name = $value against the hand value $hand"
        failed=1
    fi
}

check resistance_ohm 1375
check ground_area_fF 10.752
check ground_fringe_fF 166.388
check ground_fF 177.14
exit $failed
