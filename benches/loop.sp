ducdrop regulator loop gain, Tian probe at the OTA input, macro loads on VDDINT
* ============================================================================
* loop.sp  regulator loop gain at both levels and loads
* ============================================================================
.include netlist/ldo.spice

* ----------------------------------------------------------------------------
* Supplies and inputs
* ----------------------------------------------------------------------------
vvin    vin_src   vss  dc {vin}
rvin    vin_src   vin  1
vvdd    vdd_src   vss  dc {vdd}
rvdd    vdd_src   vdd  1
vground vss       0    dc 0
vvref   vref_src  vss  dc 0.6
rvref   vref_src  vref 2k

vlevel  level_src vss  dc {vdd}
rlevel  level_src level 1k

* trim word 10000
vtrim4  trim4_src vss  dc {vdd}
rtrim4  trim4_src trim4 1k
rtrim3  trim3     vss  1k
rtrim2  trim2     vss  1k
rtrim1  trim1     vss  1k
rtrim0  trim0     vss  1k

* ----------------------------------------------------------------------------
* Regulator, leaves as in netlist/ldo.spice with the loop opened at fb
* ----------------------------------------------------------------------------
xbias   vin vdd vss pbias nbias pcas ncas ithr iraise iov bias
xgood   vin vdd vss vref ref good goodb supply_good
xota    vin vss inp ref amp pbias nbias pcas ncas ldo_ota
xlag    vin vss amp select selectb onh onl ldo_comp
xbuffer vin vss amp gate pbias good ldo_buffer
xpass   vin vddint gate good onh onl ldo_pass
xneut   vin vdd vss dgate gate neutralizer
xdiv    vin vdd vss vddint level trim4 trim3 trim2 trim1 trim0 fb tap_low
+       tap_high tap_low12 tap_high12 tap_ov select selectb ldo_divider

* Tian probe
vprobe  fb  inp  dc 0 ac 1
iprobe  vss fb   dc 0 ac 0

* ----------------------------------------------------------------------------
* Next stages at rest
* ----------------------------------------------------------------------------
* string biased at the reset code 1000, threshold comparator disarmed
vcode3  code3_src vss  dc {vdd}
rcode3  code3_src code3 1k
rcode2  code2     vss  1k
rcode1  code1     vss  1k
rcode0  code0     vss  1k
rarm    arm       vss  1k
xstring vddint vss thr code3 code2 code1 code0 vdd thr_string
xcomp   vdd vss thr vref arm ithr above thr_comp
cabove  above     vss  5f

* flag comparators between strobes
rstrobe strobe    vss  1k
rpreset preset    vss  1k
xus     vdd vss tap_low tap_high tap_low12 tap_high12 vref strobe preset level flag_low flag_high us_comp
cflaglo flag_low  vss  5f
cflaghi flag_high vss  5f

* dropper held off
rdrive  drive     vss  1k
xdriver vddint vss drive dgate drop_driver
xdrop   vddint dgate vss dropper

* raise string armed at the fused code 1000, raise comparator and over-voltage stop off,
* raiser held off by its driver
xrstring vddint vss rthr code3 code2 code1 code0 vdd raise_string
rrarm   rarm      vss  1k
xrcomp  vdd vss rthr vref rarm iraise rabove raise_comp
crabove rabove    vss  5f
rren    ren       vss  1k
xov     vdd vss tap_ov vref ren iov over ov_stop
cover   over      vss  5f
rrdrive rdrive    vss  1k
xrdriver vin vdd vss vdd rdrive good nbias rgate raise_driver
xraiser vin vddint rgate raiser

* ----------------------------------------------------------------------------
* Load
* ----------------------------------------------------------------------------
xcload  vddint vss cap_cmim w=365u l=365u
iload   vddint vss dc 2m

.control
* Newton's method from ngspice's first guess failed at slow_cold. Each operating point
* below, those of the ac analyses included, is found by ngspice's transient method: 10 us
* of the circuit powered at its DC sources in 10 ns steps, then Newton's method from there.
optran 0 0 0 10n 10u 0
save fb vprobe#branch vdd_src
op
let vdd_now = v(vdd_src)
set vdd_level = "$&vdd_now"
set pm_worst = 1000
set fc_low = 1e12
set fc_high = 0
set failed = 0
set wr_singlescale
set wr_vecnames

foreach level 1 0
  if $level = 1
    alter vlevel dc = $vdd_level
  else
    alter vlevel dc = 0
  end
  foreach load 2m 1m 0.1m
    alter iload dc = $load

    * voltage injection, then current injection
    alter vprobe acmag = 1
    alter iprobe acmag = 0
    ac dec 20 10 1g
    set voltage_run = $curplot
    alter vprobe acmag = 0
    alter iprobe acmag = 1
    ac dec 20 10 1g
    let vu = {$voltage_run}.v(fb)
    let iu = {$voltage_run}.i(vprobe)
    let vv = v(fb)
    let iv = i(vprobe)

    let gain = -1/(1-1/(2*(iu*vv - vu*iv) + vu + iv))
    let gain_db = db(gain)
    let gain_deg = 180/pi*cph(gain)

    * a failed meas keeps the sentinel
    let case_crossover_hz = -1
    let case_phase_deg = -1000
    meas ac case_crossover_hz when gain_db=0 fall=1
    meas ac case_phase_deg find gain_deg when gain_db=0 fall=1
    if case_crossover_hz < 0
      echo "loop: no crossover at level $level, load $load"
      set failed = 1
    end
    if case_phase_deg < -900
      echo "loop: no phase at level $level, load $load"
      set failed = 1
    end
    let pm = 180 + case_phase_deg
    let fc_mhz = case_crossover_hz/1e6
    if $level = 1
      set case = high
    else
      set case = low
    end
    if $load = 2m
      set case = {$case}_2ma
    end
    if $load = 1m
      set case = {$case}_1ma
    end
    if $load = 0.1m
      set case = {$case}_0p1ma
    end
    wrdata loop_{$case}.dat gain_db gain_deg
    echo pm_{$case}_deg = $&pm
    echo crossover_{$case}_mhz = $&fc_mhz
    if pm < $pm_worst
      set pm_worst = "$&pm"
    end
    if $load = 2m
      if fc_mhz < $fc_low
        set fc_low = "$&fc_mhz"
      end
      if fc_mhz > $fc_high
        set fc_high = "$&fc_mhz"
      end
    end
  end
end

if $failed > 0
  echo "loop: measurement failed"
  quit 1
end
echo "pm_deg = $pm_worst"
echo "crossover_mhz = $fc_low"
echo "crossover_max_mhz = $fc_high"
quit 0
.endc
.end
