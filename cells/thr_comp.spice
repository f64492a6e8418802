* ============================================================================
* thr_comp.spice  continuous-time threshold comparator
* ============================================================================

.subckt thr_comp vdd vss inp inn arm ibias above

* arm buffer
xarmn   armb  arm   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xarmp   armb  arm   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice the NMOS

* bias, opened while disarmed
xbsw    ibias arm   nbias vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ drops under 50 mV at 20 uA
xbdio   nbias nbias vss   vss  sg13_lv_nmos  w=2u    l=0.5u   ng=1  $ 20 uA reference side
xboff   nbias armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ holds the tail off
xtail   tail  nbias vss   vss  sg13_lv_nmos  w=32u   l=0.5u   ng=16 $ 320 uA for speed, VDS about 0.1 V

* VREF filter
* The pair's channel charge moves when the comparator arms and disarms. The filter keeps
* that kick off VREF, which the regulator shares.
xrref   inn   innf  vss        rppd      w=0.5u  l=38.9u        $ 20 kOhm, no DC current
xcref   innf  vss              cap_cmim  w=25.8u l=25.8u        $ 1 pF, 20 ns settles well within the 100 ns armed

* input pair
xin1    x1    inp   tail  vss  sg13_lv_nmos  w=8u    l=1u     ng=4  $ L of 1 um for offset, wider slowed it
xin2    x2    innf  tail  vss  sg13_lv_nmos  w=8u    l=1u     ng=4  $ matched to xin1

* diode loads and mirrors
xld1    x1    x1    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ short L keeps the x1 pole high
xld2    x2    x2    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ matched to xld1
xmp1    out1  x1    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ 1:1 copy of the inp side
xmp2    y     x2    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ 1:1 copy of the inn side
xmn1    y     y     vss   vss  sg13_lv_nmos  w=4u    l=0.25u  ng=2  $ folds the inn side down
xmn2    out1  y     vss   vss  sg13_lv_nmos  w=4u    l=0.25u  ng=2  $ matched to xmn1

* idle state, every node at a rail
xoff1   x1    arm   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff2   x2    arm   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff3   y     armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff4   out1  armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum

* output, held "below" while disarmed
xinvn   out2  out1  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ sized with xinvp for the out2 edge, the critical one
xinvp   out2  out1  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ twice the NMOS
xnorn1  above out2  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ drives the hop_ctrl buffer
xnorn2  above armb  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ as xnorn1
xnorp1  nor1  armb  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ series pair, twice the NMOS, small load on out2
xnorp2  above out2  nor1  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ as xnorp1

.ends thr_comp
