* ============================================================================
* ldo_ota.spice  folded-cascode error amplifier with lag compensation
* ============================================================================
.subckt ldo_ota vin vss inp inn out pbias nbias pcas ncas

* ----------------------------------------------------------------------------
* Input pair
* ----------------------------------------------------------------------------
xmta   srca  pbias vin   vin   sg13_hv_pmos w=10u  l=2u   ng=2  $ 2.5 units, 5 uA tail
xmtb   srcb  pbias vin   vin   sg13_hv_pmos w=10u  l=2u   ng=2  $ 2.5 units, 5 uA tail
xmia   folda inp   srca  srca  sg13_hv_pmos w=40u  l=1u   ng=4  $ weak inversion, tail keeps 0.2 V at VIN 1.62 V
xmib   foldb inn   srcb  srcb  sg13_hv_pmos w=40u  l=1u   ng=4  $ weak inversion, tail keeps 0.2 V at VIN 1.62 V

* The pair is degenerated to about 25 uS, so that the OTA gain above the lag
* zero (gm times rc) is near 0.6 and the loop crosses 4 to 6 MHz at 2 mA.
xrdeg  srca  srcb  vss         rppd         w=1u   l=206u       $ 53 kOhm

* ----------------------------------------------------------------------------
* Folded cascode
* ----------------------------------------------------------------------------
xmna   folda nbias vss   vss   sg13_hv_nmos w=36u  l=4u   ng=4  $ 9 uA, long for output resistance
xmnb   foldb nbias vss   vss   sg13_hv_nmos w=36u  l=4u   ng=4  $ 9 uA, long for output resistance
xmca   mirr  ncas  folda vss   sg13_hv_nmos w=20u  l=2u   ng=2  $ low VGS, leaves room down to 0.3 V
xmcb   out   ncas  foldb vss   sg13_hv_nmos w=20u  l=2u   ng=2  $ low VGS, leaves room down to 0.3 V

* low-voltage cascode mirror
xmpa   topa  mirr  vin   vin   sg13_hv_pmos w=8u   l=2u   ng=1  $ unit density, 4 uA
xmpb   topb  mirr  vin   vin   sg13_hv_pmos w=8u   l=2u   ng=1  $ unit density, 4 uA
xmqa   mirr  pcas  topa  vin   sg13_hv_pmos w=16u  l=1u   ng=2  $ quarter density, keeps xmpa saturated
xmqb   out   pcas  topb  vin   sg13_hv_pmos w=16u  l=1u   ng=2  $ quarter density, keeps xmpb saturated

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* Rc Cc is 480 ns, so most of the wind-up from an up-hop has decayed by the
* down-hop one search clock later.
* Cc returns to VIN so that the pass gate follows VIN ripple, and the pass
* stays off while VIN ramps.
xrc    out   comp  vss         rppd         w=1u   l=93.14u     $ 24 kOhm
xcc    comp  vin               cap_cmim     w=115.5u l=115.5u   $ 20 pF, lag zero at 330 kHz
.ends ldo_ota
