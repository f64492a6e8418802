* ============================================================================
* ldo_pass.spice  pass device, hold switch and level section
* ============================================================================
.subckt ldo_pass vin vddint gate good onh onl

xmpass vddint gate   vin   vin   sg13_hv_pmos w=1360u l=0.4u ng=136 $ 2.9 mA at gate 0.7 V, VDDINT 1.185 V, slow_cold
xmhold gate   good   vin   vin   sg13_hv_pmos w=4u    l=0.45u ng=1  $ holds the gate against the 35 uA follower pull-down

* At the 0.9 V level the pass gives 2 to 4.7 % more current for the same gate,
* because of its larger VDS. Four of its fingers are switched off there, so the
* gate state that the loop held at 1.2 V still serves after a down-hop.
xmsect vddint sgate  vin   vin   sg13_hv_pmos w=40u   l=0.4u  ng=4  $ 2.9 % of the pass
xmscon sgate  onl    gate vin   sg13_hv_pmos w=4u    l=0.45u ng=1  $ joins the section at the 1.2 V level
xmsoff sgate  onh    vin   vin   sg13_hv_pmos w=1u    l=0.45u ng=1  $ turns the section off at the 0.9 V level
.ends ldo_pass
