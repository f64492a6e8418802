* ============================================================================
* thr_string.spice  compensated 4-bit threshold string
* ============================================================================

* The code legs are binary weighted in conductance, so the threshold is linear in the code
* (8 mV a step). Every unit resistor carries its own MIM with the same RC as the top.

.subckt thr_string vddint vss out code3 code2 code1 code0 arm

* top resistor
xrtop   vddint  out    vss  rppd      w=0.5u  l=11.68u   $ 6 kOhm, sets 80 uA while armed
xctop   vddint  out         cap_cmim  w=25.8u l=25.8u    $ 1 pF, ten times the comparator gate

* base leg
xrbase  out     foot   vss  rppd      w=0.5u  l=25.5u    $ threshold V0 at code 0000, 0.87 V
xcbase  out     foot        cap_cmim  w=14.05u l=14.05u  $ RC of the top less the out node's own load, set on the extracted layout

* code3 leg, 1 unit
xr3_0  out     leg3    vss  rppd      w=0.5u  l=109.5u   $ 56.25 kOhm unit, 8 mV a unit
xc3_0  out     leg3         cap_cmim  w=8.43u l=8.43u    $ 107 fF, same RC as the top
xsw3    leg3    code3  foot  vss  sg13_lv_nmos  w=4u  l=0.13u  ng=2  $ Ron scaled with the leg conductance

* code2 leg, 2 units
xr2_0  out     leg2_1  vss  rppd      w=0.5u  l=109.5u   $ unit
xc2_0  out     leg2_1       cap_cmim  w=8.43u l=8.43u    $ unit
xr2_1  leg2_1  leg2    vss  rppd      w=0.5u  l=109.5u   $ unit
xc2_1  leg2_1  leg2         cap_cmim  w=8.43u l=8.43u    $ unit
xsw2    leg2    code2  foot  vss  sg13_lv_nmos  w=2u  l=0.13u  ng=1  $ half the width of the leg above

* code1 leg, 4 units
xr1_0  out     leg1_1  vss  rppd      w=0.5u  l=109.5u   $ unit
xc1_0  out     leg1_1       cap_cmim  w=8.43u l=8.43u    $ unit
xr1_1  leg1_1  leg1_2  vss  rppd      w=0.5u  l=109.5u   $ unit
xc1_1  leg1_1  leg1_2       cap_cmim  w=8.43u l=8.43u    $ unit
xr1_2  leg1_2  leg1_3  vss  rppd      w=0.5u  l=109.5u   $ unit
xc1_2  leg1_2  leg1_3       cap_cmim  w=8.43u l=8.43u    $ unit
xr1_3  leg1_3  leg1    vss  rppd      w=0.5u  l=109.5u   $ unit
xc1_3  leg1_3  leg1         cap_cmim  w=8.43u l=8.43u    $ unit
xsw1    leg1    code1  foot  vss  sg13_lv_nmos  w=1u  l=0.13u  ng=1  $ half the width of the leg above

* code0 leg, 8 units
xr0_0  out     leg0_1  vss  rppd      w=0.5u  l=109.5u   $ unit
xc0_0  out     leg0_1       cap_cmim  w=8.43u l=8.43u    $ unit
xr0_1  leg0_1  leg0_2  vss  rppd      w=0.5u  l=109.5u   $ unit
xc0_1  leg0_1  leg0_2       cap_cmim  w=8.43u l=8.43u    $ unit
xr0_2  leg0_2  leg0_3  vss  rppd      w=0.5u  l=109.5u   $ unit
xc0_2  leg0_2  leg0_3       cap_cmim  w=8.43u l=8.43u    $ unit
xr0_3  leg0_3  leg0_4  vss  rppd      w=0.5u  l=109.5u   $ unit
xc0_3  leg0_3  leg0_4       cap_cmim  w=8.43u l=8.43u    $ unit
xr0_4  leg0_4  leg0_5  vss  rppd      w=0.5u  l=109.5u   $ unit
xc0_4  leg0_4  leg0_5       cap_cmim  w=8.43u l=8.43u    $ unit
xr0_5  leg0_5  leg0_6  vss  rppd      w=0.5u  l=109.5u   $ unit
xc0_5  leg0_5  leg0_6       cap_cmim  w=8.43u l=8.43u    $ unit
xr0_6  leg0_6  leg0_7  vss  rppd      w=0.5u  l=109.5u   $ unit
xc0_6  leg0_6  leg0_7       cap_cmim  w=8.43u l=8.43u    $ unit
xr0_7  leg0_7  leg0    vss  rppd      w=0.5u  l=109.5u   $ unit
xc0_7  leg0_7  leg0         cap_cmim  w=8.43u l=8.43u    $ unit
xsw0    leg0    code0  foot  vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1  $ half the width of the leg above

* arm switch at ground
xarm    foot    arm    vss   vss  sg13_lv_nmos  w=10u  l=0.13u  ng=5  $ 5 mV at 80 uA

.ends thr_string
