thr_comp delay bench: inp falls through VREF at 100 mV/ns
* ============================================================================
* thr_comp.sp  delay of the threshold comparator into hop_ctrl
* ============================================================================

* supplies and bias
vvdd   vdd_s  0 {vdd}
rvdd   vdd_s  vdd 1
ibias  vdd    ithr 20u

* VREF and the falling threshold input
vref   ref_s  0 0.6
rref   ref_s  vref 2k
vinp   inp_s  0 pwl(0 0.8 150n 0.8 154n 0.4)
rinp   inp_s  inp 1k

* armed from an inverter-driven edge well before the ramp
varm   arm_s  0 pwl(0 0 10n 0 10.1n {vdd})
rarm   arm_s  arm 1k

xdut   vdd 0 inp vref arm ithr above thr_comp

* hop_ctrl's first gate on above
xnext_n aboveb above 0   0   sg13_lv_nmos w=2u l=0.13u ng=1
xnext_p aboveb above vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* 20 mV below the filtered VREF, a probe only
bover  over 0 v=v(xdut.innf)-0.02

.save v(inp) v(xdut.innf) v(over) v(above)
.tran 2p 160n 140n

.meas tran above_before avg v(above) from=140n to=150n
.meas tran t_cross when v(inp)=v(xdut.innf) fall=1 td=140n
.meas tran t_overdrive when v(inp)=v(over) fall=1 td=140n
.meas tran t_above when v(above)='vdd/2' fall=1 td=140n
.meas tran delay_ns param='(t_above - t_cross)*1e9'
.meas tran delay_20mv_ns param='(t_above - t_overdrive)*1e9'

.end
