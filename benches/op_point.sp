ducdrop operating point: node voltages for the first guess of every macro bench
* ============================================================================
* op_point.sp  operating point of the whole macro at the 1.2 V level, 0.1 mA
* ============================================================================

* No row reads this bench, so the sign-off never runs it. `make nodeset` runs it at
* the three corners and benches/nodeset.py turns its node voltages into
* benches/nodeset.spice.

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=1 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/stimulus.spice

* raise driver's reference, first guess
.include benches/reference_guess.spice

vsel   sel_s 0 {vdd}
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k

.control
op
wrnodev op_nodes.txt
let level = v(vddint)
echo "level_v = $&level"
.endc

.end
