ducdrop quiescent bench: 0.9 V level after a hop, 0.1 mA
* ============================================================================
* iq.sp  supply current at the 0.9 V level, comparators off
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0
.include benches/stimulus.spice

* one down-hop at 2 us, then the 0.9 V level
vsel   sel_s 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0)
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k

* The macro's output current is read between its pin and the load, so that charge drawn from the
* 200 pF while VDDINT drifts is not counted as quiescent current.
.save v(vddint) i(vvin) i(vvdd) i(vout)
.tran 10n 10u

.meas tran i_vin avg i(vvin) from=6u to=10u
.meas tran i_vdd avg i(vvdd) from=6u to=10u
.meas tran i_out avg i(vout) from=6u to=10u
.meas tran level_v avg v(vddint) from=6u to=10u
.meas tran iq_ua param='(-i_vin - i_vdd - i_out)*1e6'

.end
