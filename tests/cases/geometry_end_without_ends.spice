* inputiso1p_1 closed by .end where its .ends should stand
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X
X0 VGND SLEEP a_68_297 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
X1 X a_68_297 VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15
.end
