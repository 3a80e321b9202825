* two-input nand written by hand, with its nfets in series and the lower one written source first
.subckt nand_stack A B VGND VNB VPB VPWR Y
X0 Y A VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
X1 VPWR B Y VPB sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15
X2 Y A mid VNB sky130_fd_pr__nfet_01v8 w=0.65 l=0.15
X3 VGND B mid VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
.ends nand_stack
