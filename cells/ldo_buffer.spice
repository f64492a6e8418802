* ============================================================================
* ldo_buffer.spice  pass-gate source follower
* ============================================================================
.subckt ldo_buffer vin vss in out pbias good

* ----------------------------------------------------------------------------
* Follower
* ----------------------------------------------------------------------------
xmbias out   pbias vin   vin   sg13_hv_pmos w=70u  l=2u   ng=7  $ 35 uA, pass-gate pole 6 times the crossover
xmfol  drain in    out   out   sg13_lv_pmos w=80u  l=1u   ng=10 $ VSG 0.5 V at slow_cold, pass gate down to 0.67 V
xmdrn  drain good  ret   vss   sg13_hv_nmos w=10u  l=0.45u ng=2 $ drain switch, 50 mV at 35 uA
xmret  ret   ret   vss   vss   sg13_lv_nmos w=10u  l=0.5u ng=2  $ drain return near 0.3 V

* ----------------------------------------------------------------------------
* Hold while VDD is absent
* ----------------------------------------------------------------------------
* The pass gate sits at VIN during the hold. The follower drain is taken to
* VIN with its return opened, and its gate is held one diode below VIN, so
* no oxide of the follower sees more than that diode. Holding the gate below
* VIN rather than at it shortens the slew through Cc after release.
xmhdrn drain good  vin   vin   sg13_hv_pmos w=2u   l=0.45u ng=1 $ switch only
xmhin  clamp good  vin   vin   sg13_hv_pmos w=2u   l=0.45u ng=1 $ switch only
xmhdio in    in    clamp clamp sg13_hv_pmos w=10u  l=0.45u ng=2 $ wide, VSG under 1 V at slow_cold
.ends ldo_buffer
