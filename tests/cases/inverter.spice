* Session testbench: kit inverter driving 5 fF
* The test fills in the model set and the kit subcircuit.
.option scale=1e-6
.include "{models}"
{subcircuits}

vpwr vpwr 0 1.8
vgnd vgnd 0 0
vin a 0 pwl(0 0 100p 0 150p 1.8)
xdut a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
cload y 0 5f
.end
