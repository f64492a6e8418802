thr_comp delay bench: inp falls through the filtered VREF at 100 mV/ns
* ============================================================================
* thr_comp.sp  delay and offset of the threshold comparator into hop_ctrl
* ============================================================================

* supplies, bias and arm
vvdd   vdd_s  0 {vdd}
rvdd   vdd_s  vdd 1
ibias  vdd    ithr 20u
varm   arm_s  0 {vdd}
rarm   arm_s  arm 1k

* VREF and the falling threshold input
vref   ref_s  0 0.6
rref   ref_s  vref 2k
vinp   inp_s  0 pwl(0 0.8 20n 0.8 24n 0.4)
rinp   inp_s  inp 1k

xdut   vdd 0 inp vref arm ithr above thr_comp

* hop_ctrl's first gate on above
xnext_n aboveb above 0   0   sg13_lv_nmos w=2u l=0.13u ng=1
xnext_p aboveb above vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* 20 mV below the filtered VREF, a probe only
bover  over 0 v=v(xdut.innf)-0.02

.control
save v(inp) v(xdut.innf) v(over) v(above) v(vdd_s)

* static trip point
dc vinp 0.55 0.65 0.0002
let level = v(vdd_s)[0] / 2
let trip = 0
meas dc trip when v(above)=$&level cross=1
set half = $&level
set trip = $&trip

* delay
* A failed measure keeps its old value, so each starts at zero and is checked.
tran 2p 30n 15n
let t_cross = 0
let t_overdrive = 0
let t_above = 0
meas tran t_cross when v(inp)=v(xdut.innf) fall=1 td=15n
meas tran t_overdrive when v(inp)=v(over) fall=1 td=15n
meas tran t_above when v(above)=$half fall=1 td=15n
if $trip > 0.55 & t_cross > 15n & t_overdrive > t_cross & t_above > 15n
  let offset_mv = ($trip - 0.6) * 1e3
  let delay_ns = (t_above - t_cross) * 1e9
  let delay_20mv_ns = (t_above - t_overdrive) * 1e9
  echo "offset_mv = $&offset_mv"
  echo "delay_ns = $&delay_ns"
  echo "delay_20mv_ns = $&delay_20mv_ns"
else
  echo "delay not measured: trip $trip V, crossing $&t_cross s, above $&t_above s"
end
.endc

.end
