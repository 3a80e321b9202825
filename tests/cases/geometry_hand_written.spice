* inputiso1p_1 written by hand, with continued lines and upper case
.subckt sky130_fd_sc_hd__lpflow_inputiso1p_1 A SLEEP VGND VNB VPB VPWR X
X0 VGND SLEEP a_68_297 VNB
+ SKY130_FD_PR__NFET_01V8 W = 0.420 L=1.5e-1
Cw0 A SLEEP 7.509e-17
X1 X a_68_297 VPWR VPB sky130_fd_pr__pfet_01v8_hvt
+ w=1 l=0.15
.ends sky130_fd_sc_hd__lpflow_inputiso1p_1
