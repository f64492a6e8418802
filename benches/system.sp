ducdrop system bench: reset-code hop, both searches, up-hops at 0.1, 1 and 2 mA
* ============================================================================
* system.sp  whole macro through both searches and three up-hops
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=1m acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=1 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/stimulus.spice
.include benches/nodeset.spice

* select and start
* The reset-code hop falls at 2 us and the searches start at 3.2 us. The raise
* search's verification is the up-hop at 0.1 mA. When the logic hands the select
* back to SelectHigh, held low, the part hops down; it then hops up at 1 mA (29.5 us)
* and 2 mA (34.5 us). Each load change is made at the 0.9 V level 2.7 us before its
* up-hop, so that both levels' Cc have taken it.
vsel   sel_s 0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 29.5u 0 29.5001u {vdd} 30.5u {vdd} 30.5001u 0
+                 34.5u 0 34.5001u {vdd})
rsel   sel_s selecthigh 1k
vstart start_s 0 pwl(0 0 3.2u 0 3.2001u {vdd})
rstart start_s searchstart 1k
iextra vddint 0 pwl(0 0 25.8u 0 26.8u 0.9m 30.8u 0.9m 31.8u 1.9m)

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
save v(vddint) v(selecthigh) v(searchstart) v(done) v(dropcode3) v(dropcode2) v(dropcode1) v(dropcode0)
+ v(raisecode3) v(raisecode2) v(raisecode1) v(raisecode0)
+ v(xdut.xcore.level) v(xdut.xcore.strobe) v(xdut.xcore.tap_low) v(xdut.xcore.tap_high)
+ v(xdut.search_select) v(vdd)
tran 10n 36u
wrdata system.dat v(vddint) v(selecthigh) v(searchstart) v(done) v(dropcode3) v(dropcode2) v(dropcode1)
+ v(dropcode0) v(raisecode3) v(raisecode2) v(raisecode1) v(raisecode0)
+ v(xdut.xcore.level) v(xdut.xcore.strobe) v(xdut.xcore.tap_low) v(xdut.xcore.tap_high)
+ v(xdut.search_select) v(vdd)
.endc

.end
