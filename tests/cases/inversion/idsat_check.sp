* saturation current of nfet_01v8 0.65/0.15 and pfet_01v8_hvt 1/0.15 at @VDD@ V
@MODELS@
.option @OPTIONS@

* nfet with its gate and drain at the supply
vgn gn 0 @VDD@
vdn dn 0 @VDD@
x1 dn gn 0 0 sky130_fd_pr__nfet_01v8 w=0.65 l=0.15

* pfet with its source and bulk at the supply, its gate and drain at ground
vsupply supply 0 @VDD@
vgp gp 0 0
vdp dp 0 0
x2 dp gp supply supply sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15

.control
foreach t @TEMPERATURES@
  option temp = $t
  echo "opvert idsat t=$t"
  op
  print i(vdn) i(vdp)
end

* print the options in force, which hold only once an analysis has run
echo "opvert options"
option
.endc

.end
