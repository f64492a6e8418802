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
* zero (gm times the Rc of ldo_comp) is near 0.6 and the loop crosses 4 to
* 6 MHz at 2 mA.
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
.ends ldo_ota
