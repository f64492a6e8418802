ducdrop flag offset bench: us_comp trip points against the filtered VREF at the 0.9 V level
* ============================================================================
* flag_offset.sp  input offset of both StrongARMs of us_comp
* ============================================================================

.param vint=0.9

* ----------------------------------------------------------------------------
* Supplies, reference and VDDINT
* ----------------------------------------------------------------------------
vvin    vin_s    0  {vin}
rvin    vin_s    vin  1
vvdd    vdd_s    0  {vdd}
rvdd    vdd_s    vdd  1
vvref   vref_s   0  0.6
rvref   vref_s   vref 2k
vvint   vint_s   0  {vint}
rvint   vint_s   vddint 1
xcl     vddint   0  cap_cmim w=365.1u l=365.1u

* ----------------------------------------------------------------------------
* Divider at the 0.9 V level, trim 10000
* ----------------------------------------------------------------------------
rlevel  level    0  1k
vtrim4  trim4_s  0  {vdd}
rtrim4  trim4_s  trim4 1k
rtrim3  trim3    0  1k
rtrim2  trim2    0  1k
rtrim1  trim1    0  1k
rtrim0  trim0    0  1k
xdiv    vin vdd 0 vddint level trim4 trim3 trim2 trim1 trim0 fb tap_low tap_high tap_low12 tap_high12
+       tap_ov select selectb ldo_divider
cfb     fb       0  0.2p  $ OTA gate, estimate

* ----------------------------------------------------------------------------
* Flags: preset at 20 ns, one 3 ns strobe at 200 ns
* ----------------------------------------------------------------------------
vpreset preset_s 0  pulse(0 {vdd} 20n 100p 100p 2n 1u)
rpreset preset_s preset 1k
vstrobe strobe_s 0  pulse(0 {vdd} 200n 100p 100p 3n 1u)
rstrobe strobe_s strobe 1k
xus     vdd 0 tap_low tap_high tap_low12 tap_high12 vref strobe preset level flag_low flag_high us_comp
cflaglo flag_low  0 5f
cflaghi flag_high 0 5f

.control
save v(vddint) v(tap_low) v(tap_high) v(xus.vreflo) v(xus.vrefhi) v(flag_low) v(flag_high) v(vdd_s)
set failed = 0

* Each transient opens a plot of its own, so the bisection keeps its state in
* variables rather than vectors.

* tap ratios from the operating point at 0.9 V
op
let ratio_low = v(tap_low)/v(vddint)
let ratio_high = v(tap_high)/v(vddint)
let half = v(vdd_s)/2
set ratio_low = "$&ratio_low"
set ratio_high = "$&ratio_high"
set half = "$&half"
set span = 0.012
set steps = 9

* ----------------------------------------------------------------------------
* Bisection of each flag
* ----------------------------------------------------------------------------
* Each trial is its own transient from an operating point: a preset, then one strobe.
* The operating point leaves both VREF copies settled, as the quiet microsecond
* between hops does. The low flag sets when tap_low is below its VREF copy, the high
* flag when tap_high is above its own.
foreach side 1 -1
  if $side gt 0
    set flag = low
    set ratio = $ratio_low
  else
    set flag = high
    set ratio = $ratio_high
  end
  let bound = (0.6 - $span)/$ratio
  set lower = "$&bound"
  let bound = (0.6 + $span)/$ratio
  set upper = "$&bound"
  set below = 0
  set above = 0
  set trial = -2
  while $trial lt $steps
    if $trial = -2
      set point = $lower
    else
      if $trial = -1
        set point = $upper
      else
        let middle = ($lower + $upper)/2
        set point = "$&middle"
      end
    end
    alterparam vint = $point
    reset
    tran 2n 250n

    * a failed meas keeps the sentinel
    let tap_now = -1
    let ref_now = -1
    let flag_now = -1
    if $side gt 0
      meas tran tap_now find v(tap_low) at=190n
      meas tran ref_now find v(xus.vreflo) at=190n
      meas tran flag_now find v(flag_low) at=240n
    else
      meas tran tap_now find v(tap_high) at=190n
      meas tran ref_now find v(xus.vrefhi) at=190n
      meas tran flag_now find v(flag_high) at=240n
    end
    if tap_now lt 0
      set failed = 1
    end
    if ref_now lt 0
      set failed = 1
    end
    if flag_now lt 0
      set failed = 1
    end

    * set on the low side of the trip point (low flag) or the high side (high flag)
    let low_side = flag_now gt $half
    if $side lt 0
      let low_side = 1 - low_side
    end
    if $trial = -2
      if low_side = 0
        echo "flag_offset: $flag flag not on its low side at -12 mV"
        set failed = 1
      end
    end
    if $trial = -1
      if low_side = 1
        echo "flag_offset: $flag flag not on its high side at +12 mV"
        set failed = 1
      end
    end
    let input = tap_now - ref_now
    if low_side = 1
      set below = "$&input"
      if $trial ge 0
        set lower = $point
      end
    else
      set above = "$&input"
      if $trial ge 0
        set upper = $point
      end
    end
    let next = $trial + 1
    set trial = "$&next"
  end

  * trip point between the last trial on each side
  let offset = 1000*($below + $above)/2
  let width = 1000*($above - $below)
  let at_vddint = offset/$ratio
  echo offset_{$flag}_mv = $&offset
  echo offset_{$flag}_vddint_mv = $&at_vddint
  echo resolution_{$flag}_mv = $&width
end

if $failed gt 0
  echo "flag_offset: measurement failed"
  quit 1
end
quit 0
.endc

.end
