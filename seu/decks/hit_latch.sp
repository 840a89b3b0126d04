* jt_dicelatch_1 hits on the extracted netlist
* ============================================================================
* hit_latch.sp  node and buffer hits on jt_dicelatch_1
* ============================================================================
.include "@HEADER@"
.include "@NETLIST@"

* Stimulus levels (0 or 1) and times, set by alterparam for each run
.param d1a=0 d1b=0 d1c=0 t1=0.1n t2=1n
.param g=1 tclose=0.6n
.param q=0 thit=1.5n
.param amp={q/(@TAU_FALL@-@TAU_RISE@)}
@SENSES@

* Supply, data and clocks, both copies alike
Vsupply VDD 0 {vdd}
VD0 D0 0 pwl(0 {d1a*vdd} {t1} {d1a*vdd} {t1+@EDGE@} {d1b*vdd} {t2} {d1b*vdd} {t2+@EDGE@} {d1c*vdd})
VD1 D1 0 pwl(0 {d1a*vdd} {t1} {d1a*vdd} {t1+@EDGE@} {d1b*vdd} {t2} {d1b*vdd} {t2+@EDGE@} {d1c*vdd})
VG0 G0 0 pwl(0 {g*vdd} {tclose} {g*vdd} {tclose+@EDGE@} 0)
VG1 G1 0 pwl(0 {g*vdd} {tclose} {g*vdd} {tclose+@EDGE@} 0)

X1 D0 D1 G0 G1 Q0 Q1 VDD 0 @CELL@

* One pulse source a site, each through a 0 V source that carries its current
@SOURCES@
.end
