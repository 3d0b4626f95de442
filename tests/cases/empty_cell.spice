* a subcircuit with ports and no devices

.subckt sky130_fd_sc_hd__empty_1 A VGND VNB VPB VPWR Y
.ends
