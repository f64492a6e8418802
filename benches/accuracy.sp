ducdrop accuracy bench: output trim, then both levels at 0.1 and 2 mA
* ============================================================================
* accuracy.sp  VDDINT error after the output trim
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=1m acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=1 fr3=1 fr2=0 fr1=0 fr0=0
.include benches/stimulus.spice
.include benches/nodeset.spice

* The 0.9 V level is reached as the part reaches it, by a hop at 1 us in the transient
* below, and its load ramps to 2 mA from 8 to 9 us. Operating points and DC sweeps see
* the select high and no added load.
vsel   sel_s 0 pwl(0 {vdd} 1u {vdd} 1.0001u 0)
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k
iextra vddint 0 pwl(0 0 8u 0 9u 1.9m)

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

* 1.2 V level: an operating point at 0.1 mA, then a DC sweep of the load to 2 mA, each
* point starting from the one before it. At slow_cold the operating point at 2 mA, taken
* alone, failed in every fallback of ngspice.
alterparam iload = 100u
reset
save v(vddint)
dc iload 100u 2m 100u
let last = length(v(vddint)) - 1
let light1 = v(vddint)[0]
let heavy1 = v(vddint)[$&last]
echo "vddint_1_100u = $&light1"
echo "vddint_1_2m = $&heavy1"
set light1 = "$&light1"
set heavy1 = "$&heavy1"

* 0.9 V level, 6.9 us after the hop and 7 us after the load step. An operating point
* at this level failed at slow_cold in the same way.
tran 10n 16u
meas tran light0 find v(vddint) at=7.9u
meas tran heavy0 find v(vddint) at=16u
echo "vddint_0_100u = $&light0"
echo "vddint_0_2m = $&heavy0"

let worst = 100*abs($light1/1.2 - 1)
foreach error 100*abs($heavy1/1.2-1) 100*abs(light0/0.9-1) 100*abs(heavy0/0.9-1)
  if $error > worst
    let worst = $error
  end
end
echo "error_pct = $&worst"
.endc

.end
