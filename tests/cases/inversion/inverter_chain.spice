* inverter chain written by hand, with the middle nfet and the first pfet written source first
.subckt inverter_chain A VGND VNB VPB VPWR Y
X0 n1 A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X2 VGND n1 n2 VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 n2 n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X4 Y n2 VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X5 Y n2 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
Cw0 Y VGND 1e-16
.ends inverter_chain
