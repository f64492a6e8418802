raiser bench: raiser current against VIN, gate delays and the off state
* ============================================================================
* raiser.sp  raiser current, drive delays and off state
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies and stimulus
* ----------------------------------------------------------------------------
* Each copy has its own VIN source through 1 Ohm. The bias copies have sources
* of their own, so the VIN and VDD sources below carry driver current only.
vvdd     vdd_s    0 {vdd}
rvdd     vdd_s    vdd 1
vvdd_mid vdd_mid_s 0 {vdd}
rvdd_mid vdd_mid_s vdd_mid 1
vvin_low vin_low_s 0 1.62
rvin_low vin_low_s vin_low 1
vvin_mid vin_mid_s 0 {vin}
rvin_mid vin_mid_s vin_mid 1
vvin_hi  vin_hi_s  0 1.98
rvin_hi  vin_hi_s  vin_hi 1
vvin_off vin_off_s 0 {vin}
rvin_off vin_off_s vin_off 1

vpulse   in_s     0 pulse(0 {vdd} 100n 100p 100p 20n 200n)
rin_low  in_s     in_low 1k
rin_mid  in_s     in_mid 1k
rin_hi   in_s     in_hi  1k
rarm_low vdd_s    arm_low 1k
rarm_mid vdd_s    arm_mid 1k
rarm_hi  vdd_s    arm_hi  1k

vgood_low good_low 0 1.62
vgood_mid good_mid 0 {vin}
vgood_hi  good_hi  0 1.98

* ----------------------------------------------------------------------------
* Bias copies
* ----------------------------------------------------------------------------
vbvdd    bvdd     0 {vdd}
vbvin_low bvin_low 0 1.62
vbvin_mid bvin_mid 0 {vin}
vbvin_hi  bvin_hi  0 1.98
vbvin_off bvin_off 0 {vin}
vith_low ithr_low 0 0.6
vith_mid ithr_mid 0 0.6
vith_hi  ithr_hi  0 0.6
vith_off ithr_off 0 0

xbias_low bvin_low bvdd 0 pbias_low nbias_low pcas_low ncas_low ithr_low iraise_low iov_low bias
xbias_mid bvin_mid bvdd 0 pbias_mid nbias_mid pcas_mid ncas_mid ithr_mid iraise_mid iov_mid bias
xbias_hi  bvin_hi  bvdd 0 pbias_hi  nbias_hi  pcas_hi  ncas_hi  ithr_hi iraise_hi iov_hi bias
xbias_off bvin_off 0    0 pbias_off nbias_off pcas_off ncas_off ithr_off iraise_off iov_off bias

* ----------------------------------------------------------------------------
* Raiser copies, drains held at 1.1 V
* ----------------------------------------------------------------------------
vdr_low  dr_low   0 1.1
vdr_mid  dr_mid   0 1.1
vdr_hi   dr_hi    0 1.1
vdr_off  dr_off   0 1.1

xdrv_low vin_low vdd 0 arm_low in_low good_low nbias_low gate_low raise_driver
xdrv_mid vin_mid vdd_mid 0 arm_mid in_mid good_mid nbias_mid gate_mid raise_driver
xdrv_hi  vin_hi  vdd 0 arm_hi  in_hi  good_hi  nbias_hi  gate_hi  raise_driver
xr_low   vin_low dr_low gate_low raiser
xr_mid   vin_mid dr_mid gate_mid raiser
xr_hi    vin_hi  dr_hi  gate_hi  raiser

* VDD absent: every VDD-domain node and good at 0 V
xdrv_off vin_off 0 0 0 0 0 nbias_off gate_off raise_driver
xr_off   vin_off dr_off gate_off raiser

.save v(in_mid) v(vdd_mid_s) v(gate_mid) v(vin_mid) v(vin_off) v(gate_off)
+ i(vdr_low) i(vdr_mid) i(vdr_hi) i(vdr_off) i(vvin_mid) i(vvdd_mid)

.control
tran 5p 140n

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
* The waveforms are resampled at 5 ps and read by index or by mask, so that
* only the figures are printed.
linearize v(in_mid) v(vdd_mid_s) v(gate_mid) v(vin_mid) v(vin_off) v(gate_off) i(vdr_low) i(vdr_mid) i(vdr_hi) i(vdr_off) i(vvin_mid) i(vvdd_mid)
let step = 5p
let at_on = floor(119n / step + 0.5)
let at_idle = floor(95n / step + 0.5)
let t_end = time[length(time) - 1]

* on-current against VIN
let i_low = i(vdr_low)[at_on]
let i_mid = i(vdr_mid)[at_on]
let i_hi = i(vdr_hi)[at_on]
if i_low > 0 & i_mid > 0 & i_hi > 0
  let current_ma = i_mid * 1e3
  let current_vin_low_ma = i_low * 1e3
  let current_vin_high_ma = i_hi * 1e3
  let i_max = i_low
  let i_min = i_low
  if i_mid > i_max
    let i_max = i_mid
  end
  if i_hi > i_max
    let i_max = i_hi
  end
  if i_mid < i_min
    let i_min = i_mid
  end
  if i_hi < i_min
    let i_min = i_hi
  end
  let vin_change_pct = (i_max - i_min) / i_min * 100
  echo "current_ma = $&current_ma"
  echo "current_vin_low_ma = $&current_vin_low_ma"
  echo "current_vin_high_ma = $&current_vin_high_ma"
  echo "vin_change_pct = $&vin_change_pct"
else
  echo "on-current not measured: $&i_low $&i_mid $&i_hi A"
end

* delays to the gate midpoint between VIN and the on-level
* A crossing is the first sample past the level inside its window, found as the
* smallest time left after the samples outside the window are moved to the end.
let gate_half = (v(gate_mid)[at_on] + v(vin_mid)[at_on]) / 2
let in_half = v(vdd_mid_s)[0] / 2
let hit = (v(in_mid) gt in_half) * (time gt 99n) * (time lt 119n)
let t_in_rise = vecmin(time * hit + t_end * (1 - hit))
let hit = (v(in_mid) lt in_half) * (time gt 119n)
let t_in_fall = vecmin(time * hit + t_end * (1 - hit))
let hit = (v(gate_mid) lt gate_half) * (time gt 99n) * (time lt 119n)
let t_gate_fall = vecmin(time * hit + t_end * (1 - hit))
let hit = (v(gate_mid) gt gate_half) * (time gt t_in_fall)
let t_gate_rise = vecmin(time * hit + t_end * (1 - hit))
if t_in_rise > 99n & t_gate_fall > t_in_rise & t_in_fall > 119n & t_gate_rise > t_in_fall & t_gate_rise < t_end
  let delay_on_ns = (t_gate_fall - t_in_rise) * 1e9
  let delay_off_ns = (t_gate_rise - t_in_fall) * 1e9
  let delay_ns = delay_on_ns
  if delay_off_ns > delay_ns
    let delay_ns = delay_off_ns
  end
  echo "delay_on_ns = $&delay_on_ns"
  echo "delay_off_ns = $&delay_off_ns"
  echo "delay_ns = $&delay_ns"
else
  echo "delays not measured: $&t_in_rise $&t_gate_fall $&t_in_fall $&t_gate_rise s"
end

* settling: last sample outside 5 % of the current at 119 ns
let err = abs(i(vdr_mid) / i_mid - 1)
let hit = (err gt 0.05) * (time gt 100n) * (time lt 119n)
let t_settle = vecmax(time * hit)
if t_settle > t_gate_fall & t_gate_fall > 99n
  let settle_ns = (t_settle - t_gate_fall) * 1e9
  echo "settle_ns = $&settle_ns"
else
  echo "settling not measured: $&t_settle s"
end

* static current of the armed, off driver
let armed_static_ua = -(i(vvin_mid)[at_idle] + i(vvdd_mid)[at_idle]) * 1e6
echo "armed_static_ua = $&armed_static_ua"

* VDD absent
let gate_off_v = v(gate_off)[at_on]
let vin_off_v = v(vin_off)[at_on]
if gate_off_v > 1 & vin_off_v > 1
  let off_gate_v = vin_off_v - gate_off_v
  let off_leak_ua = i(vdr_off)[at_on] * 1e6
  echo "off_gate_v = $&off_gate_v"
  echo "off_leak_ua = $&off_leak_ua"
else
  echo "off state not measured: gate $&gate_off_v V, VIN $&vin_off_v V"
end
.endc

.end
