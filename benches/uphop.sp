ducdrop up-hop bench: searches, then a down-hop and an up-hop at 2 mA
* ============================================================================
* uphop.sp  up-hop time and overshoot, and the down-hop before it, at 2 mA
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=1m acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=1 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/stimulus.spice

* As in production, the output trim is set from a tester reading at 1 mA and the
* searches then run at 0.1 mA. Once they are done, the load ramps to 2 mA from
* 26 to 28 us and VDDINT settles at 1.2 V for 7 us before the hops.
iextra   vddint     0        pwl(0 0 26u 0 28u 1.9m)

* down-hop at 35 us, up-hop at 39 us
vsel     sel_src    0        pwl(0 {vdd} 35u {vdd} 35.0001u 0 39u 0 39.0001u {vdd})
rsel     sel_src    selecthigh  1k
vstart   start_src  0        pwl(0 0 1.2u 0 1.2001u {vdd})
rstart   start_src  searchstart 1k

.control
* tester reading at 10000, 1 mA, 1.2 V
op
let reading = v(vddint)
let steps = floor((1 - reading/1.2)/0.00224 + 0.5)
let code = 16 + steps
if code > 31
  let code = 31
end
if code < 0
  let code = 0
end
set code = $&code
echo "reading_v = $&reading"
echo "word = $code"

* word to trim pins
let rest = $code
foreach bit 4 3 2 1 0
  let weight = 2^$bit
  let value = floor(rest/weight)
  let rest = rest - value*weight
  alterparam tr$bit = $&value
end

* During the operating point the co-simulated logic sees only its reset held low at
* time zero, so the transient below starts it from the state of a fresh run.
alterparam iload = 100u
reset

set wr_singlescale
set wr_vecnames
save v(vddint) v(selecthigh) v(searchstart) v(done) v(xdut.xcore.xldo.gate) v(vdd)
tran 10n 40u
wrdata uphop.dat v(vddint) v(selecthigh) v(searchstart) v(done) v(xdut.xcore.xldo.gate) v(vdd)
.endc

.end
