* opvert dcalc reference: @CELL@ at @CORNER@
@MODELS@
.include @NETLIST@
.temp @TEMPERATURE@
.option @OPTIONS@

* supplies and wells
@SUPPLIES@

* one copy of the cell a point, each with its own inputs and load
@COPIES@

* every copy in one transient, with the step held below the fastest output edge
.tran @STEP@ @STOP@ 0 @STEP_CAP@

* delay from the input threshold to the output threshold, slew between the slew thresholds
@MEASURES@

.end
