ducdrop up-hop bench: 0.9 V to 1.2 V at 2 mA
* ============================================================================
* uphop.sp  up-hop time and overshoot at 2 mA
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=2m acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0
.include benches/stimulus.spice

* down-hop at 2 us, up-hop at 6 us
vsel   sel_s 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 6u 0 6.0001u {vdd})
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k

.save v(vddint) v(selecthigh) v(xdut.xcore.xldo.gate)
.tran 10n 7u

.meas tran t_select when v(selecthigh)='vdd/2' rise=1
.meas tran t_reach when v(vddint)=1.185 rise=1 td=5u
.meas tran uphop_ns param='(t_reach - t_select)*1e9'
.meas tran peak_v max v(vddint) from=6u to=7u
.meas tran low_before_v avg v(vddint) from=5.8u to=6u
.meas tran pass_gate_min_v min v(xdut.xcore.xldo.gate) from=6u to=7u

.end
