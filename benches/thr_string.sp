thr_string tracking bench: VDDINT falls 1.2 V to 0.9 V at 100 mV/ns, code 0111
* ============================================================================
* thr_string.sp  output tracking of the threshold string during a hop
* ============================================================================

.include cells/thr_comp.spice

* supplies
vvdd   vdd_s  0 {vdd}
rvdd   vdd_s  vdd 1
vint   int_s  0 pwl(0 1.2 5n 1.2 8n 0.9)
rint   int_s  vddint 1

* code 0111, armed
vc3    c3_s   0 0
rc3    c3_s   code3 1k
vc2    c2_s   0 {vdd}
rc2    c2_s   code2 1k
vc1    c1_s   0 {vdd}
rc1    c1_s   code1 1k
vc0    c0_s   0 {vdd}
rc0    c0_s   code0 1k
rarm   vdd    arm 1k

xdut   vddint 0 thr code3 code2 code1 code0 arm thr_string

* threshold comparator as the load, armed and biased
vref   ref_s  0 0.6
rref   ref_s  vref 2k
ibias  vdd    ithr 20u
rcarm  vdd    carm 1k
xcomp  vdd 0 thr vref carm ithr above thr_comp
xnext_n aboveb above 0   0   sg13_lv_nmos w=2u l=0.13u ng=1
xnext_p aboveb above vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

.control
save v(thr) v(vddint)

* DC transfer at both levels
dc vint 0.9 1.2 0.3
let out_low  = v(thr)[0]
let out_high = v(thr)[1]
let slope    = (out_high - out_low) / 0.3
let base     = out_low - slope * 0.9
set ratio  = $&slope
set offset = $&base

* hop
tran 2p 35n
let deviation = v(thr) - ($offset + $ratio * v(vddint))
meas tran dev_max max deviation from=5n to=35n
meas tran dev_min min deviation from=5n to=35n
meas tran int_start avg v(vddint) from=4n to=5n
meas tran int_end avg v(vddint) from=30n to=35n

* Figures only from a full swing and a sane ratio. A window past the end of the run
* reads zero, so the swing test also catches a run cut short.
let swing = int_start - int_end
if swing > 0.29 & swing < 0.31 & $ratio > 0.4 & $ratio < 0.9
  let worst = dev_max
  if -dev_min > dev_max
    let worst = dev_min
  end
  let dev_mv = worst * 1e3
  let lag_ps = abs(worst) / ($ratio * 0.1e9) * 1e12
  echo "ratio = $ratio"
  echo "dev_mv = $&dev_mv"
  echo "lag_ps = $&lag_ps"
else
  echo "tracking not measured: swing $&swing V, ratio $ratio"
end
.endc

.end
