#!/bin/sh
# Exits 0 only when netgen matches the two chain netlists uniquely and without property errors.
set -eu

schematic=$1
reference=$2
report=$3
setup=${PDK_ROOT:?PDK_ROOT is not set}/ihp-sg13g2/libs.tech/netgen/ihp-sg13g2_setup.tcl

for file in "$schematic" "$reference" "$setup"; do
    [ -f "$file" ] || { echo "missing $file" >&2; exit 1; }
done

rm -f "$report"
netgen -batch lvs "$schematic chain" "$reference chain" "$setup" "$report" > "$report.log" 2>&1 ||
    { echo "netgen failed, see $report.log" >&2; exit 1; }
[ -f "$report" ] || { echo "netgen wrote no report, see $report.log" >&2; exit 1; }

# netgen exits 0 on a mismatch too, so the verdict is read from its report
verdict=$(sed -n '/^Final result/,$p' "$report")
case "$verdict" in
    *"Circuits match uniquely."*) ;;
    *) echo "$schematic does not match $reference, see $report" >&2; exit 1 ;;
esac
case "$verdict" in
    *"Property errors"*) echo "$schematic matches $reference with property errors, see $report" >&2; exit 1 ;;
esac
echo "$schematic matches $reference"
