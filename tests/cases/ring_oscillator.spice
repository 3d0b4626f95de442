* three inverters in a ring behind an enable, which never settles from a known start

.subckt test__ring_3 EN VGND VNB VPB VPWR Y
X0 VPWR EN a VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 VPWR c a VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X2 a EN stack VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X3 stack c VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 b a VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X5 b a VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X6 c b VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X7 c b VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X8 Y c VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X9 Y c VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
