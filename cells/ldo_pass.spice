* ============================================================================
* ldo_pass.spice  pass device and its hold switch
* ============================================================================
.subckt ldo_pass vin vddint gate good

xmpass vddint gate  vin   vin   sg13_hv_pmos w=1400u l=0.4u ng=140 $ 2.98 mA at gate 0.7 V, VDDINT 1.185 V, slow_cold
xmhold gate  good  vin   vin   sg13_hv_pmos w=4u    l=0.45u ng=1  $ holds the gate against the 35 uA follower pull-down
.ends ldo_pass
