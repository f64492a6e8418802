* ============================================================================
* raise_string.spice  compensated 4-bit raise threshold string
* ============================================================================

* The code puts binary weighted segments into the top resistor, so the threshold is linear
* in the code (12 mV a step). One MIM spans the whole top, and switched MIMs on out keep the
* bottom RC equal to the top RC at every code. The balance is rppd against rppd and MIM
* against MIM, so it holds across the res and cap corners.

.subckt raise_string vddint vss out code3 code2 code1 code0 arm

* ----------------------------------------------------------------------------
* Top
* ----------------------------------------------------------------------------

* code segments
* A segment is in while its bit is high. Each is longer than its step because its switch,
* in parallel, stays in the top while the bit is low.
xrs3    vddint  top3    vss     rppd      w=0.5u   l=14.77u  $ 7.63 kOhm, 96 mV step
xps3    top3    code3   vddint  vddint  sg13_lv_pmos  w=20u  l=0.13u  ng=10  $ about 110 Ohm, a tenth of the smallest segment
xrs2    top3    top2    vss     rppd      w=0.5u   l=7.39u   $ 3.87 kOhm, 48 mV step
xps2    top2    code2   top3    vddint  sg13_lv_pmos  w=20u  l=0.13u  ng=10  $ as xps3
xrs1    top2    top1    vss     rppd      w=0.5u   l=3.69u   $ 1.99 kOhm, 24 mV step
xps1    top1    code1   top2    vddint  sg13_lv_pmos  w=20u  l=0.13u  ng=10  $ as xps3
xrs0    top1    top0    vss     rppd      w=0.5u   l=1.82u   $ 1.04 kOhm, 12 mV step
xps0    top0    code0   top1    vddint  sg13_lv_pmos  w=20u  l=0.13u  ng=10  $ as xps3

* fixed part
xrtop   top0    out     vss     rppd      w=0.5u   l=57.42u  $ 29.3 kOhm, threshold 0.98 V at code 0000
xctop   vddint  out             cap_cmim  w=28.23u l=28.23u  $ 1.2 pF across the whole top

* ----------------------------------------------------------------------------
* Bottom
* ----------------------------------------------------------------------------

* base
xrbase  out     foot    vss     rppd      w=0.5u   l=92.28u  $ 47 kOhm, under 15 uA armed even with fast rppd
xcbase  out     foot            cap_cmim  w=21.86u l=21.86u  $ 720 fF, top RC at code 0000 less the load on out

* switched MIMs
xcs3    out     cap3            cap_cmim  w=11.26u l=11.26u  $ 192 fF, RC of the code3 segment
xns3    cap3    code3   foot    vss     sg13_lv_nmos  w=4u    l=0.13u  ng=2  $ 40 ps with its MIM
xcs2    out     cap2            cap_cmim  w=7.95u  l=7.95u   $ 96 fF, half the MIM above
xns2    cap2    code2   foot    vss     sg13_lv_nmos  w=2u    l=0.13u  ng=1  $ half the width of the switch above
xcs1    out     cap1            cap_cmim  w=5.61u  l=5.61u   $ 48 fF, half the MIM above
xns1    cap1    code1   foot    vss     sg13_lv_nmos  w=1u    l=0.13u  ng=1  $ half the width of the switch above
xcs0    out     cap0            cap_cmim  w=3.95u  l=3.95u   $ 24 fF, half the MIM above
xns0    cap0    code0   foot    vss     sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ half the width of the switch above

* arm switch at ground
* Every MIM current of the bottom flows through this switch during a raise, and its drop
* leads out.
xarm    foot    arm     vss     vss     sg13_lv_nmos  w=16u   l=0.13u  ng=8  $ tens of Ohm

.ends raise_string
