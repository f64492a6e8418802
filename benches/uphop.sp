ducdrop up-hop bench: dropper search, then a down-hop and an up-hop at 2 mA
* ============================================================================
* uphop.sp  up-hop time and overshoot, and the down-hop before it, at 2 mA
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0
.include benches/stimulus.spice

* Search at 0.1 mA, as in production. The load then ramps to 2 mA from 14 to 16 us
* and VDDINT settles at 1.2 V for 10 us before the hops.
iextra   vddint     0        pwl(0 0 14u 0 16u 1.9m)

* down-hop at 26 us, up-hop at 30 us
vsel     sel_src    0        pwl(0 {vdd} 26u {vdd} 26.0001u 0 30u 0 30.0001u {vdd})
rsel     sel_src    selecthigh  1k
vstart   start_src  0        pwl(0 0 1.2u 0 1.2001u {vdd})
rstart   start_src  searchstart 1k

.control
set wr_singlescale
set wr_vecnames
save v(vddint) v(selecthigh) v(searchstart) v(done) v(xdut.xcore.xldo.gate) v(vdd)
tran 5n 31u
wrdata uphop.dat v(vddint) v(selecthigh) v(searchstart) v(done) v(xdut.xcore.xldo.gate) v(vdd)
.endc

.end
