* gate written by hand with pull-down paths of one and two devices through A, and two pull-up stacks of two
.subckt parallel_paths A B VGND VNB VPB VPWR Y
X1 Y A m VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X5 m B VGND VNB sky130_fd_pr__nfet_01v8 w=1 l=0.15
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X10 Y A p1 VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X11 p1 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15
X3 Y A p2 VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
X4 p2 B VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends parallel_paths
