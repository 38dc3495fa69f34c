#!/usr/bin/env bash
# Planted bug of the characteriser, caught by the bound check
#
# tests/faults/slew_of_slowest_state.patch makes the arc without when take the slew at each grid
# point from the side state whose delay is the largest there. The script copies the sources into
# build/fault_slew, applies the patch there and builds gupi alone. It then characterises
# sg13g2_mux2_1 at ss with the patched gupi from this root, so that the decks are the ones the
# characterisation step ran and come from build/cache, and runs the bound check on pin A0 of that
# library and of the committed one. The patched library must miss on A0's rise_transition in the
# state A1=1 S=0 and the committed one must pass. A step that fails to run fails the script.
#
# usage: tests/faults/slew_of_slowest_state_test.sh [JOBS]
set -uo pipefail
cd "$(dirname "$0")/../.."
jobs=${1:-2}
out=build/fault_slew
gupi=build/cmake/gupi

fail() {
    echo "FAIL slew_of_slowest_state: $*"
    exit 1
}

# Copy the sources and plant the bug
echo "== copy the sources into $out/tree and apply the patch"
rm -rf "$out"
mkdir -p "$out/tree"
cp -r CMakeLists.txt src "$out/tree/" || fail "cannot copy the sources"
patch -d "$out/tree" -p1 --quiet < tests/faults/slew_of_slowest_state.patch || fail "the patch does not apply"

# Build gupi alone in the copy
echo "== build the patched gupi"
# Build in build/cmake of the copy, the depth of this root's own build, so that ccache with its
# base folder at each root finds every object that the patch leaves alone
(cd "$out/tree" && CCACHE_BASEDIR=$PWD cmake -S . -B build/cmake -G Ninja -DCMAKE_BUILD_TYPE=Release -DGUPI_TESTS=OFF \
    -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > ../configure.txt && CCACHE_BASEDIR=$PWD cmake --build build/cmake --target gupi \
    > ../build.txt) || fail "the patched gupi does not build ($out/build.txt)"
patched=$out/tree/build/cmake/gupi

# Characterise with the patched gupi from this root
echo "== characterise sg13g2_mux2_1 at ss with the patched gupi"
"$patched" characterise --cell sg13g2_mux2_1 --corner ss --out "$out/lib" --jobs "$jobs" \
    > "$out/characterise.txt" 2>&1 || fail "the patched characterisation failed ($out/characterise.txt)"

# Hold both libraries to the bound check on A0
echo "== bound check of A0 on the committed library"
"$gupi" bound-check --cell sg13g2_mux2_1 --corner ss --pins A0 --jobs "$jobs" > "$out/clean.txt" 2> "$out/clean.err"
clean=$?
cat "$out/clean.txt"
echo "== bound check of A0 on the patched library"
"$gupi" bound-check --cell sg13g2_mux2_1 --corner ss --pins A0 --lib "$out/lib/ss/sg13g2_mux2_1.lib" --jobs "$jobs" \
    > "$out/planted.txt" 2> "$out/planted.err"
planted=$?
cat "$out/planted.txt"

[ "$clean" -eq 0 ] || fail "the committed library misses the bound check (exit $clean)"
[ "$planted" -eq 1 ] || fail "the patched library gave exit $planted, not a miss"
awk '$1 == "A0->X" && $2 == "rise_transition" && $3 == "A1=1" && $4 == "S=0" && $NF + 0 > 1 { found = 1 }
     END { exit found ? 0 : 1 }' "$out/planted.txt" || fail "the miss is not on A0->X rise_transition in A1=1 S=0"
echo "pass slew_of_slowest_state: the bound check catches the planted slew"
