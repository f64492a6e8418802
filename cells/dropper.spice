* ============================================================================
* dropper.spice  quick dropper, large lv NMOS on VDDINT
* ============================================================================

.subckt dropper vddint gate vss

xmain  vddint  gate  vss  vss  sg13_lv_nmos  w=52u  l=0.13u  ng=26  $ 20 mA typical, 12.6 mA slow_cold at 0.9 V

.ends dropper
