* opvert device sweep: transfer curves of every watched device
@MODELS@

* resolve currents far below the default 1 pA, because weak inversion reaches 0.1 pA
.option abstol=1e-15 seed=1 itl1=200 itl2=100
.option @OPTIONS@

* gate and drain drive, mirrored below ground for the p-channel devices
vgate gn 0 0
egate gp 0 gn 0 -1
vdrain dn 0 @VDS_LINEAR@
edrain dp 0 dn 0 -1

* devices, each behind its own ammeter
@DEVICES@

.control
set wr_singlescale
set wr_vecnames

* read the oxide of every device
@OXIDE_PROBES@

* sweep the gate at both drain biases
foreach t @TEMPERATURES@
  option temp = $t
  alter vdrain dc = @VDS_LINEAR@
  echo "opvert sweep t=$t drain=linear"
  dc vgate @VGS_START@ @VDD@ @VGS_STEP@
  wrdata linear_{$t}.txt @CURRENTS@
  destroy all
  alter vdrain dc = @VDD@
  echo "opvert sweep t=$t drain=saturation"
  dc vgate @VGS_START@ @VDD@ @VGS_STEP@
  wrdata saturation_{$t}.txt @CURRENTS@
  destroy all
end

* print the options in force, which hold only once an analysis has run
echo "opvert options"
option
.endc

.end
