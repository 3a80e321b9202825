* inputiso1p_1 with its parasitics and no transistor
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X
Cw0 A SLEEP 7.509e-17
Cw1 A VGND 4.767e-17
.ends sky130_fd_sc_hd__lpflow_inputiso1p_1
