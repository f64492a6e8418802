* ============================================================================
* raise_comp.spice  continuous-time comparator ending the raise
* ============================================================================

.subckt raise_comp vdd vss inp inn arm ibias above

* arm buffer
xarmn   armb  arm   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xarmp   armb  arm   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice the NMOS

* bias, opened while disarmed
xbsw    ibias arm   nbias vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ drops under 50 mV at 20 uA
xbdio   nbias nbias vss   vss  sg13_lv_nmos  w=2u    l=0.5u   ng=1  $ 20 uA reference side
xboff   nbias armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ holds the tail off
xtail   tail  nbias vss   vss  sg13_lv_nmos  w=20u   l=0.5u   ng=10 $ about 120 uA in triode at VDS 0.1 V, 270 uA in all

* bias sense
* A missing ibias leaves the pair without current and out1 undefined. The sense node
* then rises and forces above high, so the raise stops.
xsen    sense nbias vss   vss  sg13_lv_nmos  w=0.5u  l=0.5u   ng=1  $ 5 uA when biased, outruns xsep
xsep    sense vss   vdd   vdd  sg13_lv_pmos  w=0.3u  l=4u     ng=1  $ about 1 uA pull-up
xrunn1  run   armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xrunn2  run   sense vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xrunp1  run1  armb  vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ series pair, twice the NMOS
xrunp2  run   sense run1  vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ as xrunp1

* VREF filter
* The pair's channel charge moves when the comparator arms and disarms. The filter keeps
* that kick off VREF, which the regulator shares.
xrref   inn   innf  vss        rppd      w=0.5u  l=38.9u        $ 20 kOhm, no DC current
xcref   innf  vss              cap_cmim  w=25.8u l=25.8u        $ 1 pF

* input pair
xin1    x1    inp   tail  vss  sg13_lv_nmos  w=8u    l=0.3u   ng=4  $ short L for speed, the code search absorbs the offset
xin2    x2    innf  tail  vss  sg13_lv_nmos  w=8u    l=0.3u   ng=4  $ matched to xin1

* diode loads and mirrors
xld1    x1    x1    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ short L keeps the x1 pole high
xld2    x2    x2    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ matched to xld1
xmp1    out1  x1    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ 1:1 copy of the inp side
xmp2    y     x2    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ 1:1 copy of the inn side
xmn1    y     y     vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ folds the inn side down, short L for the y pole
xmn2    out1  y     vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ matched to xmn1

* idle state, every node at a rail
xoff1   x1    arm   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff2   x2    arm   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff3   y     armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff4   out1  armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum

* output, held high (stop) unless armed and biased
xinvn   out2  out1  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ sized with xinvp for the out2 edge
xinvp   out2  out1  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ twice the NMOS
xnanp1  above out2  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ the rising edge, drives the hop_ctrl buffer
xnanp2  above run   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ off the critical path
xnann1  above out2  nand1 vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ series pair
xnann2  nand1 run   vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ as xnann1

.ends raise_comp
