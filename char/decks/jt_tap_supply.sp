* jt_tap supply current
* ============================================================================
* jt_tap_supply.sp  current through the tap between the rails
* ============================================================================
Vsupply VDD 0 {vdd}
X1 VDD 0 jt_tap

.control
op
let current_na = abs(i(Vsupply)) * 1e9
echo "supply_na = $&current_na"
.endc
.end
