* jt_dicelatch_1, input copies driven apart
* ============================================================================
* copies_bench.sp  DICE latch replay of disagreeing copies
* ============================================================================
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@

.param vdd=@VDD@ edge=@EDGE@
@PARAMS@

* Supply and inputs
Vsupply VDD 0 {vdd}
@SOURCES@

X1 D0 D1 G0 G1 Q0 Q1 VDD 0 jt_dicelatch_1

.control
@RUNS@
.endc
.end
