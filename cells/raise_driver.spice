* ============================================================================
* raise_driver.spice  level shifter and gate drive for the raiser
* ============================================================================

.subckt raise_driver vin vdd vss arm in good nbias gate

* ----------------------------------------------------------------------------
* Input logic (VDD)
* ----------------------------------------------------------------------------
xnand1   nand_s in    vss   vss  sg13_lv_nmos  w=2u    l=0.13u  ng=1          $ minimum for the a inverter load
xnand2   na     arm   nand_s vss sg13_lv_nmos  w=2u    l=0.13u  ng=1          $ as xnand1
xnandp1  na     in    vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1          $ as the NMOS, parallel pair
xnandp2  na     arm   vdd   vdd  sg13_lv_pmos  w=2u    l=0.13u  ng=1          $ as xnandp1
xinvan   a      na    vss   vss  sg13_lv_nmos  w=4u    l=0.13u  ng=2          $ drives the shifter and both buffers
xinvap   a      na    vdd   vdd  sg13_lv_pmos  w=8u    l=0.13u  ng=4          $ twice the NMOS
xarmn    armb   arm   vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1          $ minimum
xarmp    armb   arm   vdd   vdd  sg13_lv_pmos  w=1u    l=0.13u  ng=1          $ twice the NMOS

* off drive
xoffn    offd   a     vss   vss  sg13_lv_nmos  w=20u   l=0.13u  ng=10         $ pulls offd up to 0.5 pF of xpun gate in 40 ps
xoffp    offd   a     vdd   vdd  sg13_lv_pmos  w=40u   l=0.13u  ng=20         $ twice the NMOS

* on drive and sink switch
xonn     swb    a     vss   vss  sg13_lv_nmos  w=6u    l=0.13u  ng=3          $ taper of 3 into xsw2
xonp     swb    a     vdd   vdd  sg13_lv_pmos  w=12u   l=0.13u  ng=6          $ twice the NMOS
xsw2n    sw     swb   vss   vss  sg13_lv_nmos  w=18u   l=0.13u  ng=9          $ drives 0.8 pF of xmsw gate
xsw2p    sw     swb   vdd   vdd  sg13_lv_pmos  w=36u   l=0.13u  ng=18         $ twice the NMOS

* kick window
xdly1n   d1     a     vss   vss  sg13_lv_nmos  w=0.5u  l=0.45u  ng=1          $ long L sets the kick window
xdly1p   d1     a     vdd   vdd  sg13_lv_pmos  w=1u    l=0.45u  ng=1          $ twice the NMOS
xdly2n   d2     d1    vss   vss  sg13_lv_nmos  w=0.5u  l=0.45u  ng=1          $ as xdly1n
xdly2p   d2     d1    vdd   vdd  sg13_lv_pmos  w=1u    l=0.45u  ng=1          $ as xdly1p
xdly3n   d3     d2    vss   vss  sg13_lv_nmos  w=0.5u  l=0.45u  ng=1          $ as xdly1n
xdly3p   d3     d2    vdd   vdd  sg13_lv_pmos  w=1u    l=0.45u  ng=1          $ as xdly1p
xdly4n   d4     d3    vss   vss  sg13_lv_nmos  w=0.5u  l=0.45u  ng=1          $ as xdly1n
xdly4p   d4     d3    vdd   vdd  sg13_lv_pmos  w=1u    l=0.45u  ng=1          $ as xdly1p
xknor1   kb     na    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1          $ small NOR into the kick buffer
xknor2   kb     d4    vss   vss  sg13_lv_nmos  w=1u    l=0.13u  ng=1          $ as xknor1
xknorp1  knor_s na    vdd   vdd  sg13_lv_pmos  w=4u    l=0.13u  ng=2          $ series pair, four times the NMOS
xknorp2  kb     d4    knor_s vdd sg13_lv_pmos  w=4u    l=0.13u  ng=2          $ as xknorp1
xk1n     k1     kb    vss   vss  sg13_lv_nmos  w=3u    l=0.13u  ng=2          $ taper of 4
xk1p     k1     kb    vdd   vdd  sg13_lv_pmos  w=6u    l=0.13u  ng=3          $ twice the NMOS
xk2n     kick   k1    vss   vss  sg13_lv_nmos  w=12u   l=0.13u  ng=6          $ drives 0.15 pF of xmkick gate
xk2p     kick   k1    vdd   vdd  sg13_lv_pmos  w=24u   l=0.13u  ng=12         $ twice the NMOS

* ----------------------------------------------------------------------------
* Sink current reference (VDD)
* ----------------------------------------------------------------------------
* The sink follows the VGS of xmvt across xrvt. That VGS falls at the slow
* corner by about as much as rppd rises, so the raiser current holds within a
* few percent where the nbias unit alone moves by 1.7 to 1.
xmref    pmir   nbias refs  vss  sg13_hv_nmos  w=4u    l=2u     ng=1          $ 1 bias unit, start-up and xmvt bias
xmrefsw  refs   arm   vss   vss  sg13_hv_nmos  w=2u    l=0.45u  ng=1          $ switch only
xmpd     pmir   pmir  vdd   vdd  sg13_lv_pmos  w=4u    l=1u     ng=1          $ mirror input
xmpi     vtd    pmir  vdd   vdd  sg13_lv_pmos  w=4u    l=1u     ng=1          $ 1:1 into xmvt
xmvt     vtd    vtg   vss   vss  sg13_lv_nmos  w=1u    l=1u     ng=1          $ 2 uA/um, VGS falls as fast as rppd rises
xmfol    vtp    vtd   vss   vss  sg13_lv_nmos  w=4u    l=1u     ng=1          $ loop gain stage
xmvtoff  vtd    armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1          $ holds the loop off while disarmed
xmpv     vtp    vtp   vdd   vdd  sg13_lv_pmos  w=4u    l=1u     ng=1          $ mirror input
xmpr     vtg    vtp   vdd   vdd  sg13_lv_pmos  w=4u    l=1u     ng=1          $ feeds xrvt
xrvt     vtg    vss   vss        rppd          w=0.5u  l=92u                  $ 48 kOhm, 6.8 uA at typical
xcvt     vtd    vss               cap_cmim     w=25.8u l=25.8u                $ 1 pF, dominant pole, the loop rings without it
xmpo     vbn    vtp   vdd   vdd  sg13_lv_pmos  w=12u   l=1u     ng=3          $ 1:3 into the sink reference

* xmsw and xmsink replica at 1:160
xmrep    vbn    vdd   vbs   vss  sg13_hv_nmos  w=3.75u l=0.45u  ng=1          $ sets xmnd VDS equal to the sink node
xmnd     vbs    vbn   vss   vss  sg13_lv_nmos  w=1.5u  l=0.3u   ng=1          $ 1:160 against xmsink
xmvbnoff vbn    armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1          $ holds the sink off while disarmed
xcvbn    vbn    vss               cap_cmim     w=36.5u l=36.5u                $ 2 pF reservoir against the xmsw edge
xccancel vbn    swb               cap_cmim     w=6.3u  l=6.3u                 $ cancels the xmsink drain step on vbn, set between typical and fast_hot

* ----------------------------------------------------------------------------
* Gate sink
* ----------------------------------------------------------------------------
xmsw     gate   sw    sink  vss  sg13_hv_nmos  w=600u  l=0.45u  ng=60         $ wide, so the sink node rises 0.1 to 0.45 V
xmsink   sink   vbn   vss   vss  sg13_lv_nmos  w=240u  l=0.3u   ng=48         $ about 4.1 mA through xmdiode at every corner
xmkick   gate   kick  vss   vss  sg13_hv_nmos  w=100u  l=0.45u  ng=10         $ speeds the first half of the turn-on swing
xmdclamp sink   armb  vss   vss  sg13_lv_nmos  w=0.5u  l=0.13u  ng=1          $ keeps the sink node at 0 V while disarmed

* ----------------------------------------------------------------------------
* Level shifter and pull-up (VIN)
* ----------------------------------------------------------------------------
xpnn     pn     sw    vss   vss  sg13_hv_nmos  w=40u   l=0.45u  ng=8          $ pulls pn under the xpnp keeper in 0.3 ns
xpnp     pn     pu    vin   vin  sg13_hv_pmos  w=4u    l=0.45u  ng=1          $ weak keeper, loses to xpnn
xpun     pu     offd  vss   vss  sg13_hv_nmos  w=400u  l=0.45u  ng=40         $ beats xpup at VDD 1.08 V, slow_cold
xpup     pu     pn    vin   vin  sg13_hv_pmos  w=160u  l=0.45u  ng=16         $ charges 0.6 pF of xmup gate in 0.3 ns

xmup     gate   pu    vin   vin  sg13_hv_pmos  w=400u  l=0.45u  ng=40         $ 15 mA pull-up for the turn-off edge
xmgood   gate   good  vin   vin  sg13_hv_pmos  w=2u    l=0.45u  ng=1          $ holds the gate at VIN without VDD
xmdiode  gate   gate  vin   vin  sg13_hv_pmos  w=560u  l=0.45u  ng=56         $ one fifth of the raiser, sets its on-level
xmcomp   gate   vss   vin   vin  sg13_hv_pmos  w=32u   l=2u     ng=4          $ VIN-dependent current against the raiser VSD pull

.ends raise_driver
