* inputiso1p_1 with a MIM capacitor called as a subcircuit
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X
X0 VGND SLEEP a_68_297 VNB sky130_fd_pr__nfet_01v8 ad=0.10025 pd=0.985 as=0.0567 ps=0.69 w=0.42 l=0.15
X1 X VGND sky130_fd_pr__cap_mim_m3_1 w=2 l=2
.ends sky130_fd_sc_hd__lpflow_inputiso1p_1
