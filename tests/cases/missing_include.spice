* Testbench that includes a file that does not exist
.include nokit_cells.spice
vin in 0 1
r1 in 0 1k
.end
