* @CELL@ hits, several copies of the cell on the same inputs
* ============================================================================
* hit_copies.sp  copies of a storage cell, each with its own struck sites
* ============================================================================
.include "@HEADER@"
.include "@NETLIST@"

* New bit (0 or 1), data change, clock edge and hit times, set by alterparam
.param bit=0 tchange=0.3n tedge=0.6n thit=0.3n
@SENSES@

* Supply, data and clocks, every copy and every data pin alike. The data
* pins go from the old bit to the new one; the clocks close at tedge.
Vsupply VDD 0 {vdd}
@DATA@
@CLOCKS@

* Each copy has its own outputs. A pulse source sits on each struck site
* through a 0 V source that carries its current.
@COPIES@
.end
