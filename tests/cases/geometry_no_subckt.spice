* inputiso1p_1 transistors without a subcircuit
X0 VGND SLEEP a_68_297 VNB sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
