* ============================================================================
* dropper.spice  quick dropper, large lv NMOS on VDDINT
* ============================================================================

.subckt dropper vddint gate vss

* strap wire estimates, sized for 30 mA
rdrain    vddint  drain   0.3
cdrain    vddint  vss     150f
rsource   source  vss     0.3
csource   source  vss     150f

* main device
xmain  drain  gate  source  vss  sg13_lv_nmos  w=52u  l=0.13u  ng=26  $ 20 mA typical, 12.6 mA slow_cold at 0.9 V

.ends dropper
