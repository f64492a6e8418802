ducdrop flag bench: flags of both levels after hops at the end codes, analog core
* ============================================================================
* flags.sp  flags after hops that land far below and far above each level
* ============================================================================

* The analog core alone, without the search logic, with its select and codes driven
* here as the logic drives them in a search. Four hops at 1 us, as the search makes them:
*   2 us  down-hop at dropper code 0000, which lands far below 0.9 V: flag_low 1, flag_high 0
*   3 us  up-hop at raise code 0000, which lands far below 1.2 V:    flag_low 1, flag_high 0
*   5 us  down-hop at dropper code 1111, which lands far above 0.9 V: flag_low 0, flag_high 1
*   6 us  up-hop at raise code 1111, which lands far above 1.2 V:    flag_low 0, flag_high 1
* The codes change at 4 us, at the 1.2 V level, between the two pairs of hops. The flags
* hold the strobe's result until the preset at the next select edge.

.include netlist/ducdrop_core.spice

* The co-simulated search logic sets ngspice's truncation-error tolerance to 1 in every
* macro bench. The core alone would run at ngspice's default of 7, at which its first
* hop stopped at typical with "timestep too small"; it runs at 1 here too.
.option trtol=1

* supplies and reference
vvin   vin_s  0 {vin}
rvin   vin_s  vin 1
vvdd   vdd_s  0 {vdd}
rvdd   vdd_s  vdd 1
vvref  vref_s 0 0.6
rvref  vref_s vref 2k

* load
xcl    vddint 0 cap_cmim w=365.1u l=365.1u
iload  vddint 0 100u

* Arm and the nominal trim word 10000
varm   arm_s  0 {vdd}
rarm   arm_s  arm 1k
vt4    t4_s   0 {vdd}
rt4    t4_s   trim4 1k
rt3    0      trim3 1k
rt2    0      trim2 1k
rt1    0      trim1 1k
rt0    0      trim0 1k

* select, owned by the pin, and the codes: 0000 until 4 us, then 1111
vsel   sel_s  0 pwl(0 {vdd} 2u {vdd} 2.0001u 0 3u 0 3.0001u {vdd} 5u {vdd} 5.0001u 0 6u 0 6.0001u {vdd})
rsel   sel_s  selecthigh 1k
rss    0      search_select 1k
rso    0      search_own 1k
vcode  code_s 0 pwl(0 0 4u 0 4.0001u {vdd})
rc3    code_s code_in3 1k
rc2    code_s code_in2 1k
rc1    code_s code_in1 1k
rc0    code_s code_in0 1k
rr3    code_s rcode_in3 1k
rr2    code_s rcode_in2 1k
rr1    code_s rcode_in1 1k
rr0    code_s rcode_in0 1k

* the search logic's input load on each flag
cfl    flag_low  0 5f
cfh    flag_high 0 5f

xdut   vin vdd 0 vddint vref selecthigh arm trim4 trim3 trim2 trim1 trim0 search_select search_own
+      code_in3 code_in2 code_in1 code_in0 rcode_in3 rcode_in2 rcode_in1 rcode_in0
+      flag_low flag_high ducdrop_core

* raise driver's reference, first guess, as in benches/reference_guess.spice
.nodeset v(xdut.xrdriver.pmir)=0.76347 v(xdut.xrdriver.refs)=0.00404
+        v(xdut.xrdriver.vbn)=0.50469  v(xdut.xrdriver.vbs)=0.31259
+        v(xdut.xrdriver.vtd)=0.31922  v(xdut.xrdriver.vtg)=0.34816
+        v(xdut.xrdriver.vtp)=0.64527

* Each flag is read at half VDD, 1 if above, 0.9 us after its select edge. The landing
* is VDDINT when the StrongARMs' strobe rises. A failed measure keeps its old value, so
* each starts at -1 and all must be found before a figure is printed.
.control
save v(vddint) v(flag_low) v(flag_high) v(vdd) v(xdut.strobe)
tran 10n 6.95u
let level = v(vdd)[0] / 2
set half = $&level
let low_a = -1
let high_a = -1
let land_a = -1
let low_b = -1
let high_b = -1
let land_b = -1
let low_c = -1
let high_c = -1
let land_c = -1
let low_d = -1
let high_d = -1
let land_d = -1
meas tran low_a find v(flag_low) at=2.9u
meas tran high_a find v(flag_high) at=2.9u
meas tran land_a find v(vddint) when v(xdut.strobe)=$half rise=1 td=2u
meas tran low_b find v(flag_low) at=3.9u
meas tran high_b find v(flag_high) at=3.9u
meas tran land_b find v(vddint) when v(xdut.strobe)=$half rise=1 td=3u
meas tran low_c find v(flag_low) at=5.9u
meas tran high_c find v(flag_high) at=5.9u
meas tran land_c find v(vddint) when v(xdut.strobe)=$half rise=1 td=5u
meas tran low_d find v(flag_low) at=6.9u
meas tran high_d find v(flag_high) at=6.9u
meas tran land_d find v(vddint) when v(xdut.strobe)=$half rise=1 td=6u
let lows = low_a ge 0 & low_b ge 0 & low_c ge 0 & low_d ge 0
let highs = high_a ge 0 & high_b ge 0 & high_c ge 0 & high_d ge 0
let lands = land_a gt 0 & land_b gt 0 & land_c gt 0 & land_d gt 0
if lows & highs & lands
  let wrong_low = (low_a lt level) + (low_b lt level) + (low_c gt level) + (low_d gt level)
  let wrong_high = (high_a gt level) + (high_b gt level) + (high_c lt level) + (high_d lt level)
  let flag_errors = wrong_low + wrong_high
  echo "flag_errors = $&flag_errors"
  echo "landing_drop0000_v = $&land_a"
  echo "landing_raise0000_v = $&land_b"
  echo "landing_drop1111_v = $&land_c"
  echo "landing_raise1111_v = $&land_d"
else
  echo "flags not measured: flag_low $&low_a $&low_b $&low_c $&low_d, flag_high $&high_a $&high_b $&high_c $&high_d, landings $&land_a $&land_b $&land_c $&land_d"
end
.endc

.end
