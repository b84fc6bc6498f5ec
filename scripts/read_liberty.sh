#!/usr/bin/env bash
# OpenSTA reads each Liberty file given; prints liberty_warnings = N (warnings and errors together)
set -euo pipefail

if [ $# -eq 0 ]; then
    echo "read_liberty: no Liberty file given" >&2
    exit 2
fi
# OpenSTA alone, or the one inside OpenROAD
tool=$(command -v sta || command -v openroad || true)
[ -n "$tool" ] || { echo "read_liberty: neither sta nor openroad is installed" >&2; exit 2; }

work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT

total=0
for lib in "$@"; do
    if [ ! -s "$lib" ]; then
        echo "read_liberty: $lib is missing or empty" >&2
        exit 2
    fi
    # a marker after read_liberty tells a read that ended in an error from one that never ran
    printf 'read_liberty {%s}\nputs "read_liberty_done [llength [get_libs *]]"\n' "$(realpath "$lib")" > "$work/read.tcl"
    "$tool" -no_init -no_splash -exit "$work/read.tcl" > "$work/log" 2>&1 || true
    count=$(grep -c -i -E '^(\[)?(warning|error)' "$work/log" || true)
    if ! grep -q '^read_liberty_done 1$' "$work/log"; then
        count=$((count + 1))
        echo "read_liberty: $lib was not read" >&2
    fi
    sed "s|^|$(basename "$lib"): |" "$work/log" | grep -v 'read_liberty_done' || true
    total=$((total + count))
done

echo "liberty_warnings = $total"
