#!/usr/bin/env bash
# Build the gupi command alone, for a planted fault.
# CMake writes absolute paths, so a copied build folder would rebuild the original
# sources. This configures a fresh folder inside the copy instead, and ccache with
# CCACHE_BASEDIR at the copy's root recompiles only the files that a patch changed.
set -euo pipefail
cd "$(dirname "$0")/../.."
export CCACHE_BASEDIR=$PWD
echo "== build gupi in $PWD/build/fault"
cmake -S . -B build/fault -G Ninja -DCMAKE_BUILD_TYPE=Release -DGUPI_TESTS=OFF \
    -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > build/fault.configure.txt
cmake --build build/fault --target gupi
