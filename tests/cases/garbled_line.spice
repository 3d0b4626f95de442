* Testbench with a resistor line that has one node
vin in 0 1
r1 in
c1 in 0 1f
.end
