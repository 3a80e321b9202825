* inputiso1p_1 A to X delays at @VDD@ V and @TEMPERATURE@ C
@MODELS@
.include @NETLIST@
.option noinit @OPTIONS@
.temp @TEMPERATURE@

* supplies and wells
vvpwr vpwr 0 @VDD@
vvpb vpb 0 @VDD@
vvgnd vgnd 0 0
vvnb vnb 0 0

* hold SLEEP low
vsleep sleep 0 0

* A and X rise in the first copy, A and X fall in the second
va_up a_up 0 pwl(0 0 @START@ 0 @RISE_END@ @VDD@)
va_down a_down 0 pwl(0 @VDD@ @START@ @VDD@ @FALL_END@ 0)
xrise a_up sleep vgnd vnb vpb vpwr x_up sky130_fd_sc_hd__lpflow_inputiso1p_1
xfall a_down sleep vgnd vnb vpb vpwr x_down sky130_fd_sc_hd__lpflow_inputiso1p_1
crise x_up 0 @LOAD@
cfall x_down 0 @LOAD@

* 50 % of A to 50 % of X
.tran 1e-12 @STOP@ 0 @STEP@
.meas tran delay_rise trig v(a_up) val=@HALF@ rise=1 targ v(x_up) val=@HALF@ rise=1
.meas tran delay_fall trig v(a_down) val=@HALF@ fall=1 targ v(x_down) val=@HALF@ fall=1
.end
