* direct check of clkinvkapwr_2 at @VDD@ V and @TEMPERATURE@ C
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
xdut a kapwr vgnd vnb vpb vpwr y sky130_fd_sc_hd__lpflow_clkinvkapwr_2
cload y 0 1f

.control
@POINTS@

* charge drawn by a slow rising input into the lightest load
alter @va[pwl] = [ 0 0 1e-10 0 @CAP_END@ @VDD@ 1 @VDD@ ]
alter cload = @CAP_LOAD@
tran 1e-12 @CAP_STOP@
meas tran charge_rise integ i(va) from=0 to=@CAP_STOP@
print charge_rise
destroy all

* supply current with the input high
option gmin=1e-15
alter @va[pwl] = [ 0 @VDD@ 1 @VDD@ ]
op
print i(vkapwr) i(vvpwr) i(vvpb)
.endc
.end
