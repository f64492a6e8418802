select_pulses: dropper search, then SelectHigh pulses and late falls at 0.1 mA
* ============================================================================
* select_pulses.sp  short pulses and falls soon after an up-hop
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=1m acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=1
.include benches/stimulus.spice

* As in production, the output trim is set from a tester reading at 1 mA and the
* search runs first, so every hop below lands at the code this part would
* have fused. From 16 us: a hop from a settled 1.2 V, pulses of 2, 20, 90, 100
* and 400 ns, falls 150, 250 and 600 ns after a rise, and a last up-hop.
vsel     sel_src    0        pwl(0 {vdd}
+                                16.0u {vdd}   16.0001u 0
+                                16.7u 0       16.7001u {vdd}  16.702u {vdd}  16.7021u 0
+                                17.4u 0       17.4001u {vdd}  17.42u {vdd}   17.4201u 0
+                                18.1u 0       18.1001u {vdd}  18.19u {vdd}   18.1901u 0
+                                18.8u 0       18.8001u {vdd}  18.9u {vdd}    18.9001u 0
+                                19.5u 0       19.5001u {vdd}  19.9u {vdd}    19.9001u 0
+                                20.6u 0       20.6001u {vdd}  20.75u {vdd}   20.7501u 0
+                                21.45u 0      21.4501u {vdd}  21.7u {vdd}    21.7001u 0
+                                22.4u 0       22.4001u {vdd}  23.0u {vdd}    23.0001u 0
+                                23.7u 0       23.7001u {vdd})
rsel     sel_src    selecthigh  1k
vstart   start_src  0        pwl(0 0 1.2u 0 1.2001u {vdd})
rstart   start_src  searchstart 1k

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
+ v(xdut.xcore.dgate) v(xdut.xcore.xhop.armed) v(vdd)
tran 10n 25.2u
wrdata select_pulses.dat v(vddint) v(selecthigh) v(searchstart) v(done) v(dropcode3) v(dropcode2) v(dropcode1)
+ v(dropcode0) v(xdut.xcore.dgate) v(xdut.xcore.xhop.armed) v(vdd)
.endc

.end
