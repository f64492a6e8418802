* ============================================================================
* ldo.spice  regulator with divider, bias and supply monitor
* ============================================================================
.subckt ldo vin vdd vss vddint vref level trim4 trim3 trim2 trim1 trim0
+ tap_low tap_high ithr

xbias   vin vdd vss pbias nbias pcas ncas ithr bias
xgood   vin vdd vss vref ref good goodb supply_good
xota    vin vss fb ref amp pbias nbias pcas ncas ldo_ota
xbuffer vin vss amp gate pbias good ldo_buffer
xpass   vin vddint gate good ldo_pass
xdiv    vin vdd vss vddint level trim4 trim3 trim2 trim1 trim0 fb tap_low
+       tap_high ldo_divider
.ends ldo
