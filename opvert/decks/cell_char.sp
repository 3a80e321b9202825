* opvert cell characterisation: @CELL@ at @VDD@ V
@MODELS@
.include @NETLIST@
.option noinit @OPTIONS@

* supplies and wells
@SUPPLIES@

* inputs, each a ramp source set by alter
@INPUTS@

* cell and load
xdut @PORTS@ @CELL@
cload @OUTPUT@ 0 1f

.end
