#!/usr/bin/env bash
# Rebuild a patched copy, then characterise the kit's library again with it
set -euo pipefail
kit=$1
bash tests/faults/build.sh
build/shift-lens liberty --kit "$kit" --run "planted fault" --work build/fault-runs/"$kit"
