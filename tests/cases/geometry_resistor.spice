* inputiso1p_1 with a wire resistor
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X
X0 VGND SLEEP a_68_297 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
Rw0 A a_1 12.5
.ends sky130_fd_sc_hd__lpflow_inputiso1p_1
