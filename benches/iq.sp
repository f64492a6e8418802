ducdrop quiescent bench: 1.2 V level armed, then 0.9 V level after a hop, 0.1 mA
* ============================================================================
* iq.sp  supply current at both levels, comparators off at 0.9 V
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=0 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/stimulus.spice
.include benches/nodeset.spice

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
.meas tran vin_ua param='-i_vin*1e6'
.meas tran vdd_ua param='-i_vdd*1e6'

* 1.2 V level with the threshold comparator armed, before the hop
.meas tran i_vin_high avg i(vvin) from=1u to=1.9u
.meas tran i_vdd_high avg i(vvdd) from=1u to=1.9u
.meas tran i_out_high avg i(vout) from=1u to=1.9u
.meas tran level_high_v avg v(vddint) from=1u to=1.9u
.meas tran iq_high_ua param='(-i_vin_high - i_vdd_high - i_out_high)*1e6'
.meas tran vin_high_ua param='-i_vin_high*1e6'
.meas tran vdd_high_ua param='-i_vdd_high*1e6'

.end
