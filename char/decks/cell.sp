* @CELL@ @TASK@ at @CORNER@
* ============================================================================
* cell.sp  characterisation bench of one extracted cell
* ============================================================================
.lib "@MODELS@" @SECTION@
.temp @TEMP@
.param vdd=@VDD@ load=1f
@PARAMS@
.include "@NETLIST@"
.option klu method=gear reltol=1e-3 chgtol=1e-16@OPTIONS@

Vvdd VDD 0 {vdd}
Vvss VSS 0 0

* Inputs: straight ramps centred on their event times
@SOURCES@

X1 @PORTS@ @CELL@

* Output loads
@LOADS@
.end
