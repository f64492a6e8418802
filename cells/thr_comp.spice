* ============================================================================
* thr_comp.spice  continuous-time threshold comparator
* ============================================================================

.subckt thr_comp vdd vss inp inn arm ibias above

* arm buffer
xarmn   armb  arm   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xarmp   armb  arm   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1  $ twice the NMOS

* bias, opened while disarmed
xbsw    ibias arm   nbias vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ drops under 50 mV at 20 uA
xbswp   ibias armb  nbias vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ passes the bias where xbsw has no gate drive, at VDD 1.08 V
xbdio   nbias nbias vss   vss  sg13_lv_nmos  w=2u    l=0.5u   ng=1  $ 20 uA reference side
xboff   nbias armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ holds the tail off
xtail   tail  nbias vss   vss  sg13_lv_nmos  w=32u   l=0.5u   ng=16 $ 320 uA for speed, VDS about 0.1 V

* VREF filter
* The pair's channel charge moves when the comparator arms and disarms. The filter keeps
* that kick off VREF, which the regulator shares.
xrref   inn   innf  vss        rppd      w=0.5u  l=38.9u        $ 20 kOhm, no DC current
xcref   innf  vss              cap_cmim  w=25.8u l=25.8u        $ 1 pF, 20 ns settles well within the 100 ns armed

* input pair
xin1    x1    inp   tail  vss  sg13_lv_nmos  w=16u   l=0.5u   ng=8  $ 8 um2 for offset, short L for gm
xin2    x2    innf  tail  vss  sg13_lv_nmos  w=16u   l=0.5u   ng=8  $ matched to xin1

* diode loads and mirrors
xld1    x1    x1    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ short L keeps the x1 pole high
xld2    x2    x2    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ matched to xld1
xmp1    out1  x1    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ 1:1 copy of the inp side
xmp2    y     x2    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2  $ 1:1 copy of the inn side
xmn1    y     y     vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2  $ folds the inn side down, short L keeps the y pole high
xmn2    out1  y     vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2  $ matched to xmn1

* idle state, every node at a rail
xoff1   x1    arm   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff2   x2    arm   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff3   y     armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum
xoff4   out1  armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ minimum

* output, held "below" while disarmed
* out2 is a half-size copy of the xmp2 and xmn1 branch, so it trips where out1 equals y
* at any supply and temperature. An inverter on out1 trips near VDD/2, an offset that
* follows VDD and temperature and moves the hop's landing with them.
xinvn   out2  out1  vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ half of xmn1
xinvp   out2  x2    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ half of xmp2
xoff5   out2  arm   vdd   vdd  sg13_lv_pmos  w=0.5u  l=0.13u  ng=1  $ minimum
xnorn1  above out2  vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ drives the hop_ctrl buffer
xnorn2  above armb  vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ holds above low while disarmed
xnorp1  nor1  armb  vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ series pair, small load on out2
xnorp2  above out2  nor1  vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1  $ as xnorp1

.ends thr_comp
