* ============================================================================
* supply_good.spice  VDD detector and reference soft start
* ============================================================================
.subckt supply_good vin vdd vss vref ref good goodb

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* rising threshold 0.82 V at typical, 1.0 V at slow_cold, 0.6 V at fast_hot
xmload sense vss   vin   vin   sg13_hv_pmos w=0.3u l=20u  ng=1  $ weak pull-up, 0.3 uA
xmsens sense vdd   foot  vss   sg13_hv_nmos w=10u  l=1u   ng=2  $ weak inversion at 0.3 uA
xmfoot foot  foot  vss   vss   sg13_lv_nmos w=4u   l=0.5u ng=1  $ adds about 0.25 V to the threshold
xmhyst foot  good  vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1 $ shorts the foot, 0.27 V of hysteresis

* output inverters, long to limit the through current while VDD ramps
xminp1 good  sense vin   vin   sg13_hv_pmos w=0.5u l=2u   ng=1
xminn1 good  sense vss   vss   sg13_hv_nmos w=0.5u l=2u   ng=1
xminp2 goodb good  vin   vin   sg13_hv_pmos w=0.5u l=2u   ng=1
xminn2 goodb good  vss   vss   sg13_hv_nmos w=0.5u l=2u   ng=1

* ----------------------------------------------------------------------------
* Reference soft start
* ----------------------------------------------------------------------------
* xmopen cuts rsoft from VREF while xmclr holds ref at ground, so VREF sees no DC path
* during the hold. Its gate swings to VIN, which leaves at least 1 V of drive at 0.6 V.
xmopen vref  good  soft  vss   sg13_hv_nmos w=2u   l=0.45u ng=1 $ at most 5.4 kOhm (slow_cold) in series with 140 kOhm
xrsoft soft  ref   vss         rppd         w=1u   l=544.6u     $ 140 kOhm
xcsoft ref   vss               cap_cmim     w=58u  l=58u        $ 5 pF, 0.7 us with rsoft
xmclr  ref   goodb vss   vss   sg13_hv_nmos w=2u   l=0.45u ng=1 $ switch only
.ends supply_good
