#!/usr/bin/env bash
# Per-unit-length table of every routing layer, for doc/wire.rst
#
# Runs `gupi rc` on tech/sg13g2.tech for each routing layer at its minimum width over
# 1000 um, alone, beside one neighbour at the minimum spacing and at twice it, and crossed
# once by a minimum-width wire of the layer above. Prints the rows as reStructuredText.
#
# usage: tech/per_unit_length.sh [GUPI], from the project root (make wire-table)
set -euo pipefail
gupi=${1:-build/cmake/gupi}
tech=tech/sg13g2.tech
length=1000
layers=(Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal1 TopMetal2)

# Read a directive's value for a layer, in nm
directive() {
    awk -v kind="$1" -v layer="$2" '$1 == kind && $2 == layer { print $3 }' "$tech"
}

# Print one figure of a gupi rc run
figure() {
    local name=$1
    shift
    "$gupi" rc --tech "$tech" "$@" | awk -v name="$name" '$1 == name && $2 == "=" { print $3; found = 1 } END { exit !found }'
}

echo ".. list-table::"
echo "   :header-rows: 1"
echo ""
echo "   * - Layer"
echo "     - Width (um)"
echo "     - R (ohm/um)"
echo "     - Ground C (fF/um)"
echo "     - Coupling at S_min (fF/um)"
echo "     - Coupling at 2 S_min (fF/um)"
echo "     - One crossing by the layer above (fF)"
for index in "${!layers[@]}"; do
    layer=${layers[$index]}
    echo "   computing $layer" >&2
    width=$(awk -v nm="$(directive WIDTH "$layer")" 'BEGIN { print nm / 1000 }')
    spacing=$(awk -v nm="$(directive SPACING "$layer")" 'BEGIN { print nm / 1000 }')
    wire=(--layer "$layer" --width "$width" --length "$length")
    resistance=$(figure resistance_ohm "${wire[@]}")
    ground=$(figure ground_fF "${wire[@]}")
    near=$(figure coupling_fF "${wire[@]}" --spacing "$spacing")
    far=$(figure coupling_fF "${wire[@]}" --spacing "$(awk -v s="$spacing" 'BEGIN { print 2 * s }')")
    crossing="none above"
    if [ $((index + 1)) -lt ${#layers[@]} ]; then
        above=${layers[$((index + 1))]}
        above_width=$(awk -v nm="$(directive WIDTH "$above")" 'BEGIN { print nm / 1000 }')
        crossing=$(figure crossover_fF --layer "$layer" --width "$width" --length 1 \
            --cross "$above" --count 1 --cross-width "$above_width" | awk '{ printf "%.4g", $1 }')
    fi
    per_um() { awk -v v="$1" -v l="$length" 'BEGIN { printf "%.4g", v / l }'; }
    echo "   * - $layer"
    echo "     - $width"
    echo "     - $(per_um "$resistance")"
    echo "     - $(per_um "$ground")"
    echo "     - $(per_um "$near")"
    echo "     - $(per_um "$far")"
    echo "     - $crossing"
done
