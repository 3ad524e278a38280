#!/usr/bin/env bash
# Includes that run downward through the rooms
set -uo pipefail

usage() {
    echo "usage: rooms.sh [--plant FILE LINE] [--unreadable FILE] README SRC" >&2
    exit 2
}

fail() {
    echo "FAIL: $*"
    exit 1
}

plant_file=
plant_line=
unreadable=
while [ $# -gt 0 ]; do
    case $1 in
        --plant)
            [ $# -ge 3 ] || usage
            plant_file=$2
            plant_line=$3
            shift 3
            ;;
        --unreadable)
            [ $# -ge 2 ] || usage
            unreadable=$2
            shift 2
            ;;
        -*) usage ;;
        *) break ;;
    esac
done
[ $# -eq 2 ] || usage
readme=$1
src=${2%/}

# Read the order of rooms from the README's table
[ -f "$readme" ] && [ -r "$readme" ] || fail "cannot read $readme"
rows=$(awk '
    /^#+ / { inside = ($0 == "## Source layout"); next }
    !inside || !/^\|/ { next }
    /^\| room \| holds \|$/ || /^\|---\|---\|$/ { next }
    /^\| `[a-z_]+` \| .+ \|$/ { split($0, parts, "`"); print "room " parts[2]; next }
    { print "garbled " $0 }
' "$readme") || fail "cannot read $readme"
declare -A level=()
rooms=()
while read -r kind text; do
    [ -n "$kind" ] || continue
    [ "$kind" = room ] || fail "$readme: unparsed row of the Source layout table: $text"
    [ -z "${level[$text]+set}" ] || fail "$readme: the room $text is listed twice"
    level[$text]=${#rooms[@]}
    rooms+=("$text")
done <<<"$rows"
[ ${#rooms[@]} -gt 0 ] || fail "$readme has no Source layout table of rooms"
echo "rooms, lowest first: ${rooms[*]}"

# Plant a fault in a copy of the tree, never in the tree itself. A dangling link stands for an
# unreadable file, because permissions do not stop root.
if [ -n "$plant_file" ] || [ -n "$unreadable" ]; then
    [ -d "$src" ] || fail "cannot read the folder $src"
    copy=$(mktemp -d)
    trap 'rm -rf "$copy"' EXIT
    cp -r "$src/." "$copy/" || fail "cannot copy $src"
    if [ -n "$plant_file" ]; then
        mkdir -p "$(dirname "$copy/$plant_file")"
        printf '%s\n' "$plant_line" >>"$copy/$plant_file" || fail "cannot plant in $plant_file"
        echo "planted in a copy of $plant_file: $plant_line"
    fi
    if [ -n "$unreadable" ]; then
        rm -rf "${copy:?}/$unreadable"
        mkdir -p "$(dirname "$copy/$unreadable")"
        ln -s "$copy/nowhere" "$copy/$unreadable"
        echo "made a copy of $unreadable unreadable"
    fi
    src=$copy
fi

# Find the room of a path under the source folder. A file at the top of it, such as main.cpp, is a
# room of its own, named without the extension.
room_of() {
    case $1 in
        */*) echo "${1%%/*}" ;;
        *) echo "${1%%.*}" ;;
    esac
}

# Check every include of every file
[ -d "$src" ] || fail "cannot read the folder $src"
mapfile -t files < <(cd "$src" && find . \( -type f -o -type l \) | sed 's|^\./||' | sort)
[ ${#files[@]} -gt 0 ] || fail "no files in $src"
problems=0
includes=0
quoted='^[[:space:]]*#[[:space:]]*include[[:space:]]*"([^"]+)"'
system='^[[:space:]]*#[[:space:]]*include[[:space:]]*<[^>]+>'
for file in "${files[@]}"; do
    if ! [ -f "$src/$file" ] || ! [ -r "$src/$file" ]; then
        echo "$file: cannot read"
        problems=$((problems + 1))
        continue
    fi
    room=$(room_of "$file")
    if [ -z "${level[$room]+set}" ]; then
        echo "$file: the room $room is not in the Source layout table"
        problems=$((problems + 1))
        continue
    fi
    number=0
    while IFS= read -r line || [ -n "$line" ]; do
        number=$((number + 1))
        [[ $line =~ ^[[:space:]]*#[[:space:]]*include ]] || continue
        [[ $line =~ $system ]] && continue
        if ! [[ $line =~ $quoted ]]; then
            echo "$file:$number: cannot parse: $line"
            problems=$((problems + 1))
            continue
        fi
        includes=$((includes + 1))
        target=$(room_of "${BASH_REMATCH[1]}")
        if [ -z "${level[$target]+set}" ]; then
            echo "$file:$number: the room $target is not in the Source layout table: $line"
            problems=$((problems + 1))
        elif [ "${level[$target]}" -gt "${level[$room]}" ]; then
            echo "$file:$number: room $room includes $target, which lies above it: $line"
            problems=$((problems + 1))
        fi
    done <"$src/$file"
done

echo "checked ${#files[@]} files holding $includes includes"
[ "$problems" -eq 0 ] || fail "lines or files that break the order of rooms: $problems"
echo "every include runs downward"
