select_pulses: searches, then SelectHigh pulses, late falls and glitches at 0.1 mA
* ============================================================================
* select_pulses.sp  short pulses and falls soon after an up-hop
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=1m acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=1 arm=1 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/stimulus.spice

* As in production, the output trim is set from a tester reading at 1 mA and the
* searches run first, so every hop below lands at the codes this part would
* have fused. From 26 us: a hop from a settled 1.2 V, a 1 ns glitch at 0.9 V, pulses
* of 2, 20, 90, 100 and 400 ns, falls 150, 250 and 600 ns after a rise, a last up-hop,
* then low glitches of 1 and 2 ns at 1.2 V.
vsel     sel_src    0        pwl(0 {vdd}
+                                26.0u {vdd}   26.0001u 0
+                                26.35u 0      26.3501u {vdd} 26.351u {vdd}  26.3511u 0
+                                26.7u 0       26.7001u {vdd}  26.702u {vdd}  26.7021u 0
+                                27.4u 0       27.4001u {vdd}  27.42u {vdd}   27.4201u 0
+                                28.1u 0       28.1001u {vdd}  28.19u {vdd}   28.1901u 0
+                                28.8u 0       28.8001u {vdd}  28.9u {vdd}    28.9001u 0
+                                29.5u 0       29.5001u {vdd}  29.9u {vdd}    29.9001u 0
+                                30.6u 0       30.6001u {vdd}  30.75u {vdd}   30.7501u 0
+                                31.45u 0      31.4501u {vdd}  31.7u {vdd}    31.7001u 0
+                                32.4u 0       32.4001u {vdd}  33.0u {vdd}    33.0001u 0
+                                33.7u 0       33.7001u {vdd}
+                                34.7u {vdd}   34.7001u 0      34.701u 0      34.7011u {vdd}
+                                35.4u {vdd}   35.4001u 0      35.402u 0      35.4021u {vdd})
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
save v(vddint) v(selecthigh) v(searchstart) v(done) v(dropcode3) v(dropcode2) v(dropcode1) v(dropcode0)
+ v(xdut.xcore.dgate) v(xdut.xcore.rdrive) v(xdut.xcore.xhop.armed) v(vdd)
tran 10n 36.2u
wrdata select_pulses.dat v(vddint) v(selecthigh) v(searchstart) v(done) v(dropcode3) v(dropcode2) v(dropcode1)
+ v(dropcode0) v(xdut.xcore.dgate) v(xdut.xcore.rdrive) v(xdut.xcore.xhop.armed) v(vdd)
.endc

.end
