* @CELL@, input copies driven apart
* ============================================================================
* copies_bench.sp  DICE cell replay of disagreeing copies
* ============================================================================
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@

.param vdd=@VDD@ edge=@EDGE@
@PARAMS@

* Supply and inputs
Vsupply VDD 0 {vdd}
@SOURCES@

X1 @PINS@ Q0 Q1 VDD 0 @CELL@

.control
@RUNS@
.endc
.end
