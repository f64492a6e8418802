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
* Release clamp
* ----------------------------------------------------------------------------
* When the pass is off with its gate near VIN, just after a hold is released
* and while VIN ramps, the return alone would leave up to 1.6 V across the
* follower. The clamp then holds the drain one VGS below the follower source.
* Taken from the follower gate instead, its gate would add the follower VSG to
* the clamp VGS, which gave 1.41 V VSD at slow_cold with VIN 1.98 V. xmdet
* turns the clamp off as soon as the pass carries current, so that it draws
* nothing in normal operation.
xmclp  vin        clamp_gate drain vss sg13_hv_nmos w=16u  l=0.45u ng=4 $ outruns xmret at release
xmcsw  clamp_gate quiet      out   vin sg13_hv_pmos w=1u   l=0.45u ng=1 $ switch only
xmcoff clamp_gate quiet      vss   vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ holds the clamp off

* pass current sense
xmdet  quiet      out        vin   vin sg13_hv_pmos w=20u  l=0.4u  ng=2 $ pass density, outruns xmdpd at 0.1 mA fast_hot
xmdpd  quiet      vin        vss   vss sg13_hv_nmos w=0.3u l=20u  ng=1 $ weak pull-down, about 1 uA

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
