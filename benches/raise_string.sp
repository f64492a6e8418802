raise_string bench: thresholds of every code, tracking under a 100 mV/ns raise, current
* ============================================================================
* raise_string.sp  thresholds, linearity, tracking and current of raise_string
* ============================================================================

* supplies
vvdd   vdd_s  0 {vdd}
rvdd   vdd_s  vdd 1
vint   int_s  0 pwl(0 0.9 5n 0.9 8n 1.2)
rint   int_s  vddint 1

* code bits and arm, altered by the control section
vc3    c3_s   0 0
rc3    c3_s   code3 1k
vc2    c2_s   0 0
rc2    c2_s   code2 1k
vc1    c1_s   0 0
rc1    c1_s   code1 1k
vc0    c0_s   0 0
rc0    c0_s   code0 1k
varm   arm_s  0 {vdd}
rarm   arm_s  arm 1k

xdut   vddint 0 thr code3 code2 code1 code0 arm raise_string

* raise comparator as the load, armed and biased
vref   ref_s  0 0.6
rref   ref_s  vref 2k
ibias  vdd    iraise 20u
rcarm  vdd    carm 1k
xcomp  vdd 0 thr vref carm iraise above raise_comp
xnext_n aboveb above 0   0   sg13_lv_nmos w=2u l=0.13u ng=1
xnext_p aboveb above vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

.control
save v(thr) v(vddint) v(vdd_s) i(vint)
op
let level = v(vdd_s)
set high = $&level

* Each analysis opens a new plot, so results are carried across them in variables.

* ----------------------------------------------------------------------------
* Threshold of every code
* ----------------------------------------------------------------------------
* The threshold is the VDDINT at which out reaches 0.6 V. A failed measure leaves
* zero, which the range test below rejects.
set code = 0
set thr_list = ( )
foreach b3 0 $high
  alter vc3 dc = $b3
  foreach b2 0 $high
    alter vc2 dc = $b2
    foreach b1 0 $high
      alter vc1 dc = $b1
      foreach b0 0 $high
        alter vc0 dc = $b0
        dc vint 0.85 1.2 0.0005
        let trip = 0
        meas dc trip when v(thr)=0.6 cross=1
        set thr_list = ( $thr_list $&trip )
        if $code = 0
          set thr_first = $&trip
        end
        if $code = 15
          set thr_last = $&trip
          let i_top = -i(vint)[length(i(vint)) - 1]
          set i_max = $&i_top
        end
        let next = $code + 1
        set code = $&next
      end
    end
  end
end

* ----------------------------------------------------------------------------
* Disarmed current
* ----------------------------------------------------------------------------
alter varm dc = 0
op
let i_disarmed = -i(vint)
set i_off = $&i_disarmed
alter varm dc = $high

* ----------------------------------------------------------------------------
* Tracking under the raise at codes 0000, 0111 and 1111
* ----------------------------------------------------------------------------
set lag_worst = -1
set swing_ok = 1
foreach bits 0000 0111 1111
  let b3 = 0
  let b2 = $high
  if $bits = 0000
    let b2 = 0
  end
  if $bits = 1111
    let b3 = $high
  end
  alter vc3 dc = $&b3
  alter vc2 dc = $&b2
  alter vc1 dc = $&b2
  alter vc0 dc = $&b2

  * DC transfer at both levels
  dc vint 0.9 1.2 0.3
  let out_low  = v(thr)[0]
  let out_high = v(thr)[1]
  let slope    = (out_high - out_low) / 0.3
  let base     = out_low - slope * 0.9
  set ratio  = $&slope
  set offset = $&base

  tran 2p 35n
  let deviation = v(thr) - ($offset + $ratio * v(vddint))
  let dev_max = 0
  let dev_min = 0
  let int_start = 0
  let int_end = 0
  meas tran dev_max max deviation from=5n to=35n
  meas tran dev_min min deviation from=5n to=35n
  meas tran int_start avg v(vddint) from=4n to=5n
  meas tran int_end avg v(vddint) from=30n to=35n

  * A window past the end of the run reads zero, so the swing test also catches a run cut short.
  let swing = int_end - int_start
  if swing < 0.29 | swing > 0.31 | $ratio < 0.4 | $ratio > 0.9
    set swing_ok = 0
  end
  let worst = dev_max
  if -dev_min > dev_max
    let worst = -dev_min
  end
  let lag = worst / ($ratio * 0.1e9) * 1e12
  echo "lag at $bits: $&lag ps, ratio $ratio"
  if lag > $lag_worst
    set lag_worst = $&lag
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
let step = ($thr_last - $thr_first) / 15
let k = 0
let prev = 0
let dnl_worst = 0
let inl_worst = 0
let thr_low = 10
let thr_high = 0
foreach t $thr_list
  let thr_low = min(thr_low, $t)
  let thr_high = max(thr_high, $t)
  if k > 0
    let dnl = abs(($t - prev) / step - 1)
    let dnl_worst = max(dnl_worst, dnl)
  end
  let inl = abs(($t - $thr_first) / step - k)
  let inl_worst = max(inl_worst, inl)
  if k = 1
    let thr1_v = $t
  end
  if k = 7
    let thr7_v = $t
  end
  if k = 8
    let thr8_v = $t
  end
  let prev = $t
  let k = k + 1
end
if thr_low > 0.86 & thr_high < 1.19 & k = 16 & $swing_ok = 1
  let thr0_v = $thr_first
  let thr15_v = $thr_last
  let step_mv = step * 1e3
  let current_ua = $i_max * 1e6
  let disarmed_na = $i_off * 1e9
  echo "thr0_v = $&thr0_v"
  echo "thr1_v = $&thr1_v"
  echo "thr7_v = $&thr7_v"
  echo "thr8_v = $&thr8_v"
  echo "thr15_v = $&thr15_v"
  echo "step_mv = $&step_mv"
  echo "worst_dnl_steps = $&dnl_worst"
  echo "worst_inl_steps = $&inl_worst"
  echo "lag_ps = $lag_worst"
  echo "current_ua = $&current_ua"
  echo "disarmed_na = $&disarmed_na"
else
  echo "thresholds not measured: $&thr_low to $&thr_high V, full swing $swing_ok"
  echo "thresholds: $thr_list"
end
.endc

.end
