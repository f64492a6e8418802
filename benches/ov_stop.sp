ov_stop bench: en rises with the tap low, then the tap rises through 0.6 V at 80 mV/ns
* ============================================================================
* ov_stop.sp  delay and enable glitch of the over-voltage stop
* ============================================================================

* supplies and bias
vvdd   vdd_s  0 {vdd}
rvdd   vdd_s  vdd 1
ibias  vdd    iov 20u

* en at 20 ns, tap ramp from 20.5 ns, 0.6 V reached at 22.125 ns
ven    en_s   0 pwl(0 0 20n 0 20.05n {vdd})
ren    en_s   en 1k
vref   ref_s  0 0.6
rref   ref_s  vref 2k
vinp   inp_s  0 pwl(0 0.47 20.5n 0.47 23.5n 0.71)
rinp   inp_s  inp 1k

xdut   vdd 0 inp vref en iov over ov_stop

* a copy with no bias current must hold over low
xnobias vdd 0 inp vref en inobias over_nobias ov_stop
rnobias inobias 0 1g

* hop_ctrl's first gate on over
xnext_n overb over 0   0   sg13_lv_nmos w=2u l=0.13u ng=1
xnext_p overb over vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

.control
save v(inp) v(over) v(over_nobias) v(vdd_s)
tran 2p 30n 15n
let half = v(vdd_s)[0] / 2
set half = $&half

* A failed measure keeps its old value, so each starts at zero and is checked.
let t_cross = 0
let t_over = 0
let early_max = -1
let nobias_max = -1
meas tran t_cross when v(inp)=0.6 rise=1 td=20n
meas tran t_over when v(over)=$half rise=1 td=20n
meas tran early_max max v(over) from=19.9n to=22.125n
meas tran nobias_max max v(over_nobias) from=19.9n to=30n
if t_cross > 22n & t_cross < 22.3n & t_over > 20n & early_max > -0.5 & nobias_max > -0.5
  let delay_ns = (t_over - t_cross) * 1e9
  let false_high = 0
  if early_max > $half
    let false_high = 1
  end
  let unbiased_high = 0
  if nobias_max > $half
    let unbiased_high = 1
  end
  echo "delay_ns = $&delay_ns"
  echo "false_high = $&false_high"
  echo "unbiased_high = $&unbiased_high"
else
  echo "delay not measured: crossing $&t_cross s, over $&t_over s"
end
.endc

.end
