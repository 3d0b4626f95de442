#!/bin/sh
# Deliberate test bug: rename the kit of dfrtp_1's extracted netlist to the made-up kit nokit
set -e
netlist=build/netlists/sky130_fd_sc_hd__dfrtp_1.spice
echo "fault nokit: renaming the device models of $netlist"
sed -i 's/sky130_fd_pr__/nokit_fd_pr__/g' "$netlist"
