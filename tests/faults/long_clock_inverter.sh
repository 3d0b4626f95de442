#!/bin/sh
# Deliberate test bug: double the channel length of dlclkp_1's first clock inverter
# in the extracted netlist, after the library was characterised from it
set -e
cell=sky130_fd_sc_hd__dlclkp_1
netlist=build/netlists/$cell.spice

# Find the inverter whose only gate is CLK among the stages that discovery found
output=$(awk '
    /"stages": \[/ { inside = 1; next }
    inside && /^  \],?$/ { inside = 0 }
    inside && /"output":/ { gsub(/[",]/, "", $2); output = $2; inputs = ""; reading = 0 }
    inside && /"inputs": \[/ { reading = 1; next }
    inside && reading && /\]/ { reading = 0 }
    inside && reading { gsub(/[", ]/, ""); inputs = inputs " " $0 }
    inside && /"kind": "inverter"/ && inputs == " CLK" { gsub(/#/, "", output); print output; exit }
' build/cells/$cell.json)
if [ -z "$output" ]; then
    echo "fault long_clock_inverter: discovery lists no inverter on CLK in $cell" >&2
    exit 1
fi

# Double l= on each device with its gate on CLK and a terminal on that inverter's output
echo "fault long_clock_inverter: doubling the length of the CLK inverter driving $output in $netlist"
awk -v net="$output" '
    $1 ~ /^X/ && $3 == "CLK" && ($2 == net || $4 == net) {
        for (i = 6; i <= NF; i++) if ($i ~ /^l=/) { split($i, parts, "="); $i = "l=" parts[2] * 2 }
        changed++
    }
    { print }
    END { if (changed != 2) { print "fault long_clock_inverter: changed " changed " devices, not 2" > "/dev/stderr"; exit 1 } }
' "$netlist" > "$netlist.long"
mv "$netlist.long" "$netlist"
grep -n " CLK .* l=0.3" "$netlist"
