* ============================================================================
* ov_stop.spice  over-voltage stop comparator on the divider tap
* ============================================================================

.subckt ov_stop vdd vss inp inn en ibias over

* enable buffer
xenn    enb   en    vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xenp    enb   en    vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice the NMOS

* bias, opened while disabled
* The stop must be ready about 2 ns after en rises, which 20 uA cannot do into a long
* tail gate. Bias and tail are therefore at minimum length.
xbsw    ibias en    nbias vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ drops under 50 mV at 20 uA
xbdio   nbias nbias vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ 20 uA reference side, small gate
xboff   nbias enb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ holds the tail off
xtail   tail  nbias vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2  $ about 120 uA at VDS 0.1 V

* bias sense
* over is released only once the bias is there, and a missing ibias keeps it low.
xsen    sense nbias vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ tens of uA when biased, fast release
xsep    sense vss   vdd   vdd  sg13_lv_pmos  w=0.3u  l=4u     ng=1  $ about 1 uA pull-up
xrunn1  run   enb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xrunn2  run   sense vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xrunp1  run1  enb   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair, twice the NMOS
xrunp2  run   sense run1  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ as xrunp1
xrunbn  runb  run   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xrunbp  runb  run   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice the NMOS

* VREF filter
* The pair's channel charge moves when the stop is enabled and disabled. The filter keeps
* that kick off VREF, which the regulator shares.
xrref   inn   innf  vss        rppd      w=0.5u  l=38.9u        $ 20 kOhm, no DC current
xcref   innf  vss              cap_cmim  w=25.8u l=25.8u        $ 1 pF

* input pair
xin1    x1    inp   tail  vss  sg13_lv_nmos  w=8u    l=0.3u   ng=4  $ short L for speed
xin2    x2    innf  tail  vss  sg13_lv_nmos  w=8u    l=0.3u   ng=4  $ matched to xin1

* diode loads and mirrors
xld1    x1    x1    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ short L keeps the x1 pole high
xld2    x2    x2    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ matched to xld1
xmp1    out1  x1    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ 1:1 copy of the inp side
xmp2    y     x2    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ 1:1 copy of the inn side
xmn1    y     y     vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ folds the inn side down, short L for the y pole
xmn2    out1  y     vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ matched to xmn1

* idle state, every node at a rail
xoff1   x1    en    vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff2   x2    en    vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff3   y     enb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff4   out1  enb   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum

* output, held low unless enabled and biased
xinvn   out2  out1  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ sized with xinvp for the out2 edge
xinvp   out2  out1  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ twice the NMOS
xnorn1  over  out2  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ drives the hop_ctrl buffer
xnorn2  over  runb  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ as xnorn1
xnorp1  nor1  runb  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ series pair, twice the NMOS, small load on out2
xnorp2  over  out2  nor1  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ as xnorp1

.ends ov_stop
