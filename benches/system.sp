ducdrop system bench: reset-code hop, search, verification hop, up-hop
* ============================================================================
* system.sp  whole macro through a dropper search at 0.1 mA
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=1m acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0
.include benches/stimulus.spice

* select and start
vsel   sel_s 0 pwl(0 {vdd} 3u {vdd} 3.0001u 0 21u 0 21.0001u {vdd})
rsel   sel_s selecthigh 1k
vstart start_s 0 pwl(0 0 6.2u 0 6.2001u {vdd})
rstart start_s searchstart 1k

.control
* tester reading at 10000, 1 mA, 1.2 V
op
let reading = v(vddint)
let steps = floor((1 - reading/1.2)/0.0028 + 0.5)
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
save v(vddint) v(selecthigh) v(searchstart) v(done) v(dropcode3) v(dropcode2) v(dropcode1) v(dropcode0)
+ v(xdut.xcore.level) v(xdut.xcore.strobe) v(xdut.xcore.tap_low) v(xdut.xcore.tap_high) v(vdd)
tran 10n 22.5u
wrdata system.dat v(vddint) v(selecthigh) v(searchstart) v(done) v(dropcode3) v(dropcode2) v(dropcode1)
+ v(dropcode0) v(xdut.xcore.level) v(xdut.xcore.strobe) v(xdut.xcore.tap_low) v(xdut.xcore.tap_high) v(vdd)
.endc

.end
