#!/usr/bin/env bash
# Rebuild a patched copy in a fresh folder through ccache, and put its program where the benches run it
set -euo pipefail
export CCACHE_DIR=$PWD/build/ccache
cmake -S . -B build-fault -DCMAKE_BUILD_TYPE=Release -DBUILD_TESTING=OFF >/dev/null
cmake --build build-fault -j 2 --target shift-lens
cp build-fault/shift-lens build/shift-lens
