* jt_inv_1 against sg13g2_inv_1, fanout of four
* ============================================================================
* inv_compare.sp  fanout-of-four delay and input charge of both inverters
* ============================================================================
Vsupply VDD 0 {vdd}
Vin     IN  0 pulse(0 {vdd} 100p 40p 40p 960p 2n)

* Jotile chain: a fanout-of-four driver shapes the edge, the DUT drives four copies
XJ0 IN  JA  VDD 0 jt_inv_1
XJS1 JA JS1 VDD 0 jt_inv_1
XJS2 JA JS2 VDD 0 jt_inv_1
XJS3 JA JS3 VDD 0 jt_inv_1
XJ1 JA  JY  VDD 0 jt_inv_1
XJ2 JY  JL1 VDD 0 jt_inv_1
XJ3 JY  JL2 VDD 0 jt_inv_1
XJ4 JY  JL3 VDD 0 jt_inv_1
XJ5 JY  JL4 VDD 0 jt_inv_1

* Kit chain, same arrangement (ports Y A VDD VSS)
XK0 KA  IN  VDD 0 sg13g2_inv_1
XKS1 KS1 KA VDD 0 sg13g2_inv_1
XKS2 KS2 KA VDD 0 sg13g2_inv_1
XKS3 KS3 KA VDD 0 sg13g2_inv_1
XK1 KY  KA  VDD 0 sg13g2_inv_1
XK2 KL1 KY  VDD 0 sg13g2_inv_1
XK3 KL2 KY  VDD 0 sg13g2_inv_1
XK4 KL3 KY  VDD 0 sg13g2_inv_1
XK5 KL4 KY  VDD 0 sg13g2_inv_1

.control
tran 1p 2.2n
let half = v(VDD)[0] / 2
let low = v(VDD)[0] * 0.2
let high = v(VDD)[0] * 0.8
meas tran jt_fall_s trig v(JA) val=$&half rise=1 targ v(JY) val=$&half fall=1
meas tran jt_rise_s trig v(JA) val=$&half fall=1 targ v(JY) val=$&half rise=1
meas tran kit_fall_s trig v(KA) val=$&half rise=1 targ v(KY) val=$&half fall=1
meas tran kit_rise_s trig v(KA) val=$&half fall=1 targ v(KY) val=$&half rise=1
meas tran kit_in_rise_s trig v(KA) val=$&low rise=1 targ v(KA) val=$&high rise=1
meas tran kit_in_fall_s trig v(KA) val=$&high fall=1 targ v(KA) val=$&low fall=1
meas tran in_rise_s trig v(IN) val=$&low rise=1 targ v(IN) val=$&high rise=1
meas tran in_fall_s trig v(IN) val=$&high fall=1 targ v(IN) val=$&low fall=1
let kit_in_rise_ps = kit_in_rise_s * 1e12
let kit_in_fall_ps = kit_in_fall_s * 1e12
let in_rise_ps = in_rise_s * 1e12
let in_fall_ps = in_fall_s * 1e12
let kit_rise_ps = kit_rise_s * 1e12
let kit_fall_ps = kit_fall_s * 1e12
let jt_fo4_ps = (jt_fall_s + jt_rise_s) / 2 * 1e12
let kit_fo4_ps = (kit_fall_s + kit_rise_s) / 2 * 1e12
let fo4_ratio = jt_fo4_ps / kit_fo4_ps
echo "jt_fo4_ps = $&jt_fo4_ps"
echo "kit_fo4_ps = $&kit_fo4_ps"
echo "fo4_ratio = $&fo4_ratio"
echo "kit_in_rise_ps = $&kit_in_rise_ps"
echo "kit_in_fall_ps = $&kit_in_fall_ps"
echo "in_rise_ps = $&in_rise_ps"
echo "in_fall_ps = $&in_fall_ps"
echo "kit_rise_ps = $&kit_rise_ps"
echo "kit_fall_ps = $&kit_fall_ps"
.endc
.end
