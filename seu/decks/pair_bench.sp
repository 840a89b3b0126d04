* jt_dicelatch_1, node hits and clocked writes
* ============================================================================
* pair_bench.sp  DICE latch bench for node hits and writes
* ============================================================================
.lib "@MODELS@" @SECTION@
.include "@NETLIST@"
.temp @TEMP@

.param vdd=@VDD@
.param d0=0 d1=0 g0=0 g1=0 width=@WIDTH@
.param sa=0 sb=0 sc=0 sd=0
.param amp=@AMPLITUDE@

* Supply, inputs and clocks
Vsupply VDD 0 {vdd}
VD0     D0  0 {d0*vdd}
VD1     D1  0 {d1*vdd}
VG0     G0  0 pulse(0 {g0*vdd} @GATE_START@ @EDGE@ @EDGE@ {width-@EDGE@} 1)
VG1     G1  0 pulse(0 {g1*vdd} @GATE_START@ @EDGE@ @EDGE@ {width-@EDGE@} 1)

* The ring nodes are brought out as extra ports of the converted copy
X1 D0 D1 G0 G1 Q0 Q1 VDD 0 A B C D jt_dicelatch_1

* Hits, each through a 0 V source that carries its current
IA  0  HA exp(0 {sa*amp} @HIT_START@ @TAU_RISE@ @HIT_START@ @TAU_FALL@)
VSA HA A  0
IB  0  HB exp(0 {sb*amp} @HIT_START@ @TAU_RISE@ @HIT_START@ @TAU_FALL@)
VSB HB B  0
IC  0  HC exp(0 {sc*amp} @HIT_START@ @TAU_RISE@ @HIT_START@ @TAU_FALL@)
VSC HC C  0
ID  0  HD exp(0 {sd*amp} @HIT_START@ @TAU_RISE@ @HIT_START@ @TAU_FALL@)
VSD HD D  0

.ic v(a)=@IC_A@ v(b)=@IC_B@ v(c)=@IC_C@ v(d)=@IC_D@

.control
@RUNS@
.endc
.end
