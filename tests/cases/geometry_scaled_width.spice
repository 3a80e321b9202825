* inputiso1p_1 with sizes in the kit's schematic scale
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X
X0 VGND SLEEP a_68_297 VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
.ends sky130_fd_sc_hd__lpflow_inputiso1p_1
