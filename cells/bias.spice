* ============================================================================
* bias.spice  regulator bias currents, cascode gates and ithr
* ============================================================================
.subckt bias vin vdd vss pbias nbias pcas ncas ithr iraise iov

* ----------------------------------------------------------------------------
* Beta multiplier
* ----------------------------------------------------------------------------
xmn1   nbias nbias vss   vss   sg13_hv_nmos w=4u   l=2u   ng=1  $ unit NMOS, 2 uA
xmn2   pbias nbias rtail vss   sg13_hv_nmos w=32u  l=2u   ng=4  $ 8 units against xmn1
xrset  rtail vss   vss         rppd         w=1u   l=205u       $ 2 uA a branch at typical
xmp1   nbias pbias vin   vin   sg13_hv_pmos w=4u   l=2u   ng=1  $ unit PMOS, 2 uA
xmp2   pbias pbias vin   vin   sg13_hv_pmos w=4u   l=2u   ng=1  $ unit PMOS, 2 uA

* start-up
xmsu1  kick  vss   vin   vin   sg13_hv_pmos w=0.3u l=20u  ng=1  $ weak pull-up, 0.3 uA
xmsu2  kick  nbias vss   vss   sg13_hv_nmos w=2u   l=1u   ng=1  $ outruns xmsu1 once nbias is up
xmsu3  pbias kick  nbias vss   sg13_hv_nmos w=1u   l=1u   ng=1  $ kick current only, off when running

* ----------------------------------------------------------------------------
* Cascode gates
* ----------------------------------------------------------------------------
* ncas 0.3 V above an NMOS at unit density
xmc1   ncas  pbias vin   vin   sg13_hv_pmos w=2u   l=2u   ng=1  $ half unit, 1 uA
xrn    ncas  nlow  vss         rppd         w=1u   l=1167u      $ 300 kOhm, 0.3 V
xmc2   nlow  nlow  vss   vss   sg13_hv_nmos w=2u   l=2u   ng=1  $ unit density

* pcas 0.2 V below a PMOS at unit density
xmc3   phigh phigh vin   vin   sg13_hv_pmos w=2u   l=2u   ng=1  $ unit density
xrp    phigh pcas  vss         rppd         w=1u   l=778u       $ 200 kOhm, 0.2 V
xmc4   pcas  nbias vss   vss   sg13_hv_nmos w=2u   l=2u   ng=1  $ half unit, 1 uA

* ----------------------------------------------------------------------------
* ithr, iraise and iov, 20 uA each from VDD
* ----------------------------------------------------------------------------
xmt    pmir  nbias vss   vss   sg13_hv_nmos w=4u   l=2u   ng=1  $ unit, 2 uA into the VDD mirror
xmv    pmir  pmir  vdd   vdd   sg13_lv_pmos w=4u   l=1u   ng=1  $ mirror input
xmo    ithr  pmir  vdd   vdd   sg13_lv_pmos w=40u  l=1u   ng=10 $ 1:10, saturated down to VSD 0.25 V
xmor   iraise pmir vdd   vdd   sg13_lv_pmos w=40u  l=1u   ng=10 $ as xmo, raise_comp
xmoo   iov   pmir  vdd   vdd   sg13_lv_pmos w=40u  l=1u   ng=10 $ as xmo, over-voltage stop
.ends bias
