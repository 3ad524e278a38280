#!/usr/bin/env bash
# Files a command leaves in its temporary folder
# usage: left_folders.sh FOLDER COMMAND [ARGUMENTS...]
set -uo pipefail

[ $# -ge 2 ] || { echo "usage: left_folders.sh FOLDER COMMAND [ARGUMENTS...]" >&2; exit 2; }
folder=$1
shift
# Give the command an absolute TMPDIR, since ctest runs each test in the build folder
mkdir -p "$folder" && folder=$(cd "$folder" && pwd -P) || { echo "left_folders: cannot make $1" >&2; exit 2; }
case $folder in
    / | "$(cd ~ && pwd -P)" | "$(pwd -P)") echo "left_folders: will not empty $folder" >&2; exit 2 ;;
esac
find "$folder" -mindepth 1 -maxdepth 1 -exec rm -rf {} + || { echo "left_folders: cannot empty $folder" >&2; exit 2; }

TMPDIR=$folder "$@"
status=$?

# Fail a command that passed but left anything behind
mapfile -t left < <(find "$folder" -mindepth 1 -maxdepth 1 | sort)
if [ "${#left[@]}" -gt 0 ]; then
    echo "left_folders: ${#left[@]} left in the temporary folder $folder:"
    for item in "${left[@]}"; do
        echo "  $(basename "$item") ($(find "$item" | wc -l) entries)"
    done
    [ "$status" -eq 0 ] && status=1
else
    echo "left_folders: nothing left in the temporary folder $folder"
fi
exit "$status"
