* @CELL@ single hits, @PHASE@
* ============================================================================
* hit_cell.sp  single hits, one copy of a storage cell a struck site
* ============================================================================
.include "@HEADER@"
.include "@NETLIST@"

* Hit time, then each copy's charge and sense, set by alterparam
.param thit=@HIT@
@SENSES@

* Supply, data and clocks, every copy and every pin of a kind alike
Vsupply VDD 0 {vdd}
@SOURCES@

* Each copy has its own outputs and one pulse source on its site, through
* a 0 V source that carries its current.
@COPIES@
.end
