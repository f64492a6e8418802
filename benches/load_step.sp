ducdrop load-step bench: 0.1 to 2 mA and back at the 0.9 V level
* ============================================================================
* load_step.sp  VDDINT under a load step at the 0.9 V level
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

* Trim at its nominal word and the fused reset code, with no search: the step response
* depends on the loop, not on either trim.
.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=1 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/stimulus.spice
.include benches/nodeset.spice

* down-hop at 3 us
vsel   sel_s 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0)
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k

* 1.9 mA on top of the 0.1 mA load from 10 to 16 us, 10 ns edges
istep  vddint 0 pwl(0 0 10u 0 10.01u 1.9m 16u 1.9m 16.01u 0)

.control
set wr_singlescale
set wr_vecnames
save v(vddint) v(selecthigh) v(vdd)
tran 5n 22u
wrdata load_step.dat v(vddint) v(selecthigh) v(vdd)
.endc

.end
