* sg13g2_dlhq_1 storage node hit, closed latch
* ============================================================================
* hit_dlhq.sp  short pulse on qint of the kit latch
* ============================================================================
.include "@HEADER@"
.include "@NETLIST@"

.param bit=1 g=0 q=0 s=0 thit=@HIT@
.param amp={q/(@TAU_FALL@-@TAU_RISE@)}

* Closed latch, data opposite to the stored bit
Vsupply VDD 0 {vdd}
VD      D    0 {(1-bit)*vdd}
VG      GATE 0 {g*vdd}
X1 Q D GATE VDD 0 sg13g2_dlhq_1

I1 0 h exp(0 {s*amp} {thit} @TAU_RISE@ {thit} @TAU_FALL@)
V1 h x1.qint 0

.ic v(x1.qint)={bit*vdd} v(x1.qint_b)={(1-bit)*vdd}
.end
