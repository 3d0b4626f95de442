* Testbench with an instance of a subcircuit that is not defined
vin in 0 1
r1 in out 1k
x1 out 0 nosuchcell
.end
