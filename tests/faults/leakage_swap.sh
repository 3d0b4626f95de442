#!/bin/sh
# Deliberate test bug: swap the highest and the lowest leakage_power values of the written library
set -e
library=build/lib/tt/uxar_tt.lib

# Find the lines of the highest and the lowest state, then swap their values
lines=$(awk '
    /leakage_power \(\) \{/ { inside = 1; next }
    inside && /value :/ { value = $3; sub(/;/, "", value); value += 0
        if (high == "" || value > high) { high = value; high_line = NR }
        if (low == "" || value < low) { low = value; low_line = NR } }
    inside && /\}/ { inside = 0 }
    END { if (high_line == "" || high_line == low_line) exit 1; print high_line, low_line }
' "$library") || { echo "fault leakage_swap: $library holds fewer than two leakage states" >&2; exit 1; }
set -- $lines
echo "fault leakage_swap: swapping the leakage values on lines $1 and $2 of $library"
awk -v high="$1" -v low="$2" '
    NR == FNR { if (FNR == high || FNR == low) text[FNR] = $0; next }
    FNR == high { print text[low]; next }
    FNR == low { print text[high]; next }
    { print }
' "$library" "$library" > "$library.swapped"
mv "$library.swapped" "$library"
sed -n "$1p;$2p" "$library"
