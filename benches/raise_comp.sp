raise_comp bench: inp rises through the filtered VREF at 100 mV/ns
* ============================================================================
* raise_comp.sp  delay, offset and current of the raise comparator
* ============================================================================

* supplies, bias and arm
vvdd   vdd_s  0 {vdd}
rvdd   vdd_s  vdd 1
ibias  vdd    iraise 20u
varm   arm_s  0 {vdd}
rarm   arm_s  arm 1k

* VREF and the rising threshold input
vref   ref_s  0 0.6
rref   ref_s  vref 2k
vinp   inp_s  0 pwl(0 0.4 20n 0.4 24n 0.8)
rinp   inp_s  inp 1k

xdut   vdd 0 inp vref arm iraise above raise_comp

* hop_ctrl's first gate on above
xnext_n aboveb above 0   0   sg13_lv_nmos w=2u l=0.13u ng=1
xnext_p aboveb above vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

.control
save v(inp) v(xdut.innf) v(above) v(vdd_s) i(vvdd)

* static trip point
dc vinp 0.55 0.65 0.0002
let level = v(vdd_s)[0] / 2
let trip = 0
meas dc trip when v(above)=$&level cross=1
set half = $&level
set trip = $&trip

* delay and armed current
* A failed measure keeps its old value, so each starts at zero and is checked.
tran 2p 30n 10n
let t_cross = 0
let t_above = 0
let i_armed = 0
let above_low = 1
meas tran t_cross when v(inp)=v(xdut.innf) rise=1 td=15n
meas tran t_above when v(above)=$half rise=1 td=15n
meas tran i_armed avg i(vvdd) from=15n to=20n
meas tran above_low max v(above) from=15n to=20n
if $trip > 0.55 & t_cross > 15n & t_above > t_cross & i_armed < 0 & above_low < 0.1
  let offset_mv = ($trip - 0.6) * 1e3
  let delay_ns = (t_above - t_cross) * 1e9
  let armed_ua = -i_armed * 1e6
  echo "offset_mv = $&offset_mv"
  echo "delay_ns = $&delay_ns"
  echo "armed_ua = $&armed_ua"
else
  echo "delay not measured: trip $trip V, crossing $&t_cross s, above $&t_above s"
end
.endc

.end
