ducdrop OTA offset bench: feedback tap against the reference at both levels, referred to VDDINT
* ============================================================================
* ota_offset.sp  ldo_ota input offset referred to VDDINT
* ============================================================================

.include netlist/ldo.spice

* ----------------------------------------------------------------------------
* Supplies, reference, level and trim 10000
* ----------------------------------------------------------------------------
vvin    vin_s    0  {vin}
rvin    vin_s    vin  1
vvdd    vdd_s    0  {vdd}
rvdd    vdd_s    vdd  1
vvref   vref_s   0  0.6
rvref   vref_s   vref 2k
vlevel  level_s  0  {vdd}
rlevel  level_s  level 1k
vtrim4  trim4_s  0  {vdd}
rtrim4  trim4_s  trim4 1k
rtrim3  trim3    0  1k
rtrim2  trim2    0  1k
rtrim1  trim1    0  1k
rtrim0  trim0    0  1k

xldo    vin vdd 0 vddint vref level 0 trim4 trim3 trim2 trim1 trim0 tap_low tap_high tap_low12 tap_high12
+       tap_ov ithr iraise iov
+       nbias good ldo

* ----------------------------------------------------------------------------
* Next stages at rest and the 1 mA tester load
* ----------------------------------------------------------------------------
vcode3  code3_s  0  {vdd}
rcode3  code3_s  code3 1k
rcode2  code2    0  1k
rcode1  code1    0  1k
rcode0  code0    0  1k
rarm    arm      0  1k
xstring vddint 0 thr code3 code2 code1 code0 vdd thr_string
xcomp   vdd 0 thr vref arm ithr above thr_comp
cabove  above    0  5f

rstrobe strobe   0  1k
rpreset preset   0  1k
xus     vdd 0 tap_low tap_high tap_low12 tap_high12 vref strobe preset level flag_low flag_high us_comp
cflaglo flag_low  0 5f
cflaghi flag_high 0 5f

xrstring vddint 0 rthr code3 code2 code1 code0 vdd raise_string
rrarm   rarm     0  1k
xrcomp  vdd 0 rthr vref rarm iraise rabove raise_comp
crabove rabove   0  5f
rren    ren      0  1k
xov     vdd 0 tap_ov vref ren iov over ov_stop
cover   over     0  5f
rrdrive rdrive   0  1k
xrdriver vin vdd 0 vdd rdrive good nbias rgate raise_driver
xraiser vin vddint rgate raiser

rdrive  drive    0  1k
xdriver vddint 0 drive dgate drop_driver
xdrop   vddint dgate 0 dropper

xcl     vddint   0  cap_cmim w=365.1u l=365.1u
iload   vddint   0  1m

.control
set failed = 0

* The OTA error is read at its own inputs, so the reference filter and the
* level switch drop nothing that would count as offset.
foreach level 1 0
  if $level = 1
    set name = "1v2"
    let target = 1.2
  else
    set name = "0v9"
    let target = 0.9
    alter vlevel dc = 0
  end
  op
  let out = v(vddint)
  if abs(out/target - 1) gt 0.05
    echo "ota_offset: VDDINT at $&out V, no regulation at the $name level"
    set failed = 1
  end
  let offset = 1000*(v(xldo.fb) - v(xldo.ref))*out/v(xldo.fb)
  echo offset_{$name}_mv = $&offset
end

if $failed gt 0
  echo "ota_offset: measurement failed"
  quit 1
end
quit 0
.endc

.end
