ducdrop accuracy bench: output trim, then both levels at 0.1 and 2 mA
* ============================================================================
* accuracy.sp  VDDINT error after the output trim
* ============================================================================

.include netlist/ducdrop.spice
.model search_cosim d_cosim simulation="$ROOT/build/rtl/search_cosim.so"

.param iload=1m acvin=0 tr4=1 tr3=0 tr2=0 tr1=0 tr0=0 fu3=1 fu2=0 fu1=0 fu0=0 arm=1 fr3=1 fr2=0 fr1=0 fr0=0 high=1
.include benches/stimulus.spice

vsel   sel_s 0 {high*vdd}
rsel   sel_s selecthigh 1k
rstart 0 searchstart 1k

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

* both levels at both loads
set worst = 0
foreach level 1 0
  foreach load 100u 2m
    alterparam high = $level
    alterparam iload = $load
    reset
    op
    let target = 0.9 + 0.3*$level
    let out = v(vddint)
    let error = 100*abs(out/target - 1)
    echo "vddint_{$level}_$load = $&out"
    if error > $worst
      set worst = $&error
    end
  end
end
echo "error_pct = $worst"
.endc

.end
