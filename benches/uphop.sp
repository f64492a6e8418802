ducdrop up-hop bench: dropper search, then a down-hop and an up-hop at 2 mA
* ============================================================================
* uphop.sp  up-hop time and overshoot, and the down-hop before it, at 2 mA
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=100u acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0
.include benches/stimulus.spice

* search at 0.1 mA, as in production; the load then steps to 2 mA at 15.5 us
iextra   vddint     0        pwl(0 0 15.5u 0 15.51u 1.9m)

* down-hop at 17 us, up-hop at 21 us
vsel     sel_src    0        pwl(0 {vdd} 17u {vdd} 17.0001u 0 21u 0 21.0001u {vdd})
rsel     sel_src    selecthigh  1k
vstart   start_src  0        pwl(0 0 1.2u 0 1.2001u {vdd})
rstart   start_src  searchstart 1k

.control
set wr_singlescale
set wr_vecnames
save v(vddint) v(selecthigh) v(searchstart) v(done) v(xdut.xcore.xldo.gate) v(vdd)
tran 2n 22u
wrdata uphop.dat v(vddint) v(selecthigh) v(searchstart) v(done) v(xdut.xcore.xldo.gate) v(vdd)
.endc

.end
