* inverting latch with an n-channel pass device at its input and a clocked
* inverter in its feedback, open while EN is high

.subckt test__pass_latch D EN VGND VNB VPB VPWR Q
X0 enb EN VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X1 enb EN VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X2 dn D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X3 dn D VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X4 dn EN s VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X5 fb s VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X6 fb s VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X7 m1 fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X8 s EN m1 VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X9 s enb m2 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X10 m2 fb VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X11 Q fb VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=420000u l=150000u
X12 Q fb VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends
