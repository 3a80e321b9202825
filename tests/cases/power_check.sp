* internal energy of clkbufkapwr_8 A to X at @VDD@ V and @TEMPERATURE@ C
@MODELS@
.include @NETLIST@
.option noinit @OPTIONS@
.temp @TEMPERATURE@

vkapwr kapwr 0 @VDD@
vvpwr vpwr 0 @VDD@
vvpb vpb 0 @VDD@
vvgnd vgnd 0 0
vvnb vnb 0 0
va a 0 pwl(0 0 1 0)
xdut a kapwr vgnd vnb vpb vpwr x sky130_fd_sc_hd__lpflow_clkbufkapwr_8
cload x 0 @LOAD@

.control
* A rises from @START@ s to @RAMP_END@ s and X rises
alter @va[pwl] = [ 0 0 @START@ 0 @RAMP_END@ @VDD@ 1 @VDD@ ]
tran 1e-12 @STOP@ 0 @STEP@
meas tran q_kapwr integ i(vkapwr) from=@START@ to=@STOP@
meas tran q_vpwr integ i(vvpwr) from=@START@ to=@STOP@
meas tran q_vpb integ i(vvpb) from=@START@ to=@STOP@
meas tran i0_kapwr find i(vkapwr) at=@START@
meas tran i0_vpwr find i(vvpwr) at=@START@
meas tran i0_vpb find i(vvpb) at=@START@
meas tran i1_kapwr find i(vkapwr) at=@STOP@
meas tran i1_vpwr find i(vvpwr) at=@STOP@
meas tran i1_vpb find i(vvpb) at=@STOP@
meas tran t_half when v(a)=@HALF@ rise=1
let drawn = -@VDD@ * (q_kapwr + q_vpwr + q_vpb)
let leakage = -@VDD@ * ((i0_kapwr + i0_vpwr + i0_vpb) * (t_half - @START@) + (i1_kapwr + i1_vpwr + i1_vpb) * (@STOP@ - t_half))
let energy_rise = (drawn - leakage - @LOAD@ * @VDD@ * @VDD@) * 1e12
print energy_rise
destroy all

* A falls from @START@ s to @RAMP_END@ s and X falls, with nothing taken off for the load
alter @va[pwl] = [ 0 @VDD@ @START@ @VDD@ @RAMP_END@ 0 1 0 ]
tran 1e-12 @STOP@ 0 @STEP@
meas tran q_kapwr integ i(vkapwr) from=@START@ to=@STOP@
meas tran q_vpwr integ i(vvpwr) from=@START@ to=@STOP@
meas tran q_vpb integ i(vvpb) from=@START@ to=@STOP@
meas tran i0_kapwr find i(vkapwr) at=@START@
meas tran i0_vpwr find i(vvpwr) at=@START@
meas tran i0_vpb find i(vvpb) at=@START@
meas tran i1_kapwr find i(vkapwr) at=@STOP@
meas tran i1_vpwr find i(vvpwr) at=@STOP@
meas tran i1_vpb find i(vvpb) at=@STOP@
meas tran t_half when v(a)=@HALF@ fall=1
let drawn = -@VDD@ * (q_kapwr + q_vpwr + q_vpb)
let leakage = -@VDD@ * ((i0_kapwr + i0_vpwr + i0_vpb) * (t_half - @START@) + (i1_kapwr + i1_vpwr + i1_vpb) * (@STOP@ - t_half))
let energy_fall = (drawn - leakage) * 1e12
print energy_fall
.endc
.end
