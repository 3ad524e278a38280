#!/usr/bin/env bash
# Configure and build into a folder (default: build) through ccache
set -euo pipefail
cd "$(dirname "$0")/.."

folder=${1:-build}
export CCACHE_DIR=${CCACHE_DIR:-$PWD/build/ccache}
mkdir -p "$CCACHE_DIR"
cmake -S . -B "$folder" -DCMAKE_BUILD_TYPE=Release >/dev/null
cmake --build "$folder" -j "$(nproc)"
