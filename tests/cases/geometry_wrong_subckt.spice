* inputiso0n_1 where inputiso1p_1 is asked for
.subckt sky130_fd_sc_hd__lpflow_inputiso0n_1 A SLEEP_B VGND VNB VPB VPWR X
X0 VPWR SLEEP_B a_59_75 VPB sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15
.ends sky130_fd_sc_hd__lpflow_inputiso0n_1
