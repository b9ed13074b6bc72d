#!/bin/sh
# Stands in for gnuplot: starts every chart of the script it is given, then fails.
PATH=/usr/bin:/bin
sed -n "s/^set output '\(.*\)'\$/\1/p" "$1" | while read -r output; do
    printf '<?xml version="1.0"?>\n<svg\n' > "$output"
done
echo "fake gnuplot: \"$1\" line 12: unexpected end of data" >&2
exit 1
