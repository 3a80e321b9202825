* inverter, pass gate and output inverter written by hand, like the data path of the latch
.subckt pass_gate D EN EN_B VGND VNB VPB VPWR Q
X0 db D VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 db D VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 x EN db VNB sky130_fd_pr__special_nfet_01v8 w=0.36 l=0.15
X3 db EN_B x VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X4 Q x VGND VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 Q x VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.ends pass_gate
