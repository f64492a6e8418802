* ============================================================================
* neutralizer.spice  pass-gate charge returned while the dropper runs
* ============================================================================
.subckt neutralizer vin vdd vss dgate gate

* The dropper swings VDDINT by 0.3 V, which draws charge from the pass gate
* through the pass device's Cgd. A replica of one dropper finger, mirrored 1 to 8,
* returns that charge while the dropper conducts. Its charge is the dropper's
* (200 pF times 0.3 V) scaled down by 830 at every corner, so it tracks the
* dropper's speed without any timing of its own.
xmrep  rep    dgate  vss   vss  sg13_lv_nmos w=0.5u l=0.13u ng=1 $ one dropper finger in 104, about 200 uA at typical
xmcas  mir    vdd    rep   vss  sg13_hv_nmos w=2u   l=0.45u ng=1 $ keeps the lv replica below VDD
xmdio  mir    mir    vin   vin  sg13_hv_pmos w=16u  l=0.45u ng=2
xmout  gate   mir    vin   vin  sg13_hv_pmos w=2u   l=0.45u ng=1 $ 1 to 8, about 80 fC into the pass gate

.ends neutralizer
