* Session testbench: two kit inverters with a switch on their internal node
* The test fills in the model set and the kit subcircuit.
.option scale=1e-6
.include "{models}"
{subcircuits}

.subckt pair a y vgnd vpwr
x1 a vgnd vgnd vpwr vpwr mid sky130_fd_sc_hd__inv_1
x2 mid vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
.ends

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vin a 0 pwl(0 0 100p 0 150p 1.8)
xdut a y vgnd vpwr pair
cload y 0 2f

* Tie xdut.mid to ground while v(hold) is high
vhold hold 0 0
shold xdut.mid vgnd hold 0 tie
.model tie sw vt=0.9 vh=0.1 ron=10 roff=1e12
.end
