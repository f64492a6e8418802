* ============================================================================
* ldo.spice  regulator with divider, bias and supply monitor
* ============================================================================
.subckt ldo vin vdd vss vddint vref level dgate trim4 trim3 trim2 trim1 trim0
+ tap_low tap_high tap_low12 tap_high12 tap_ov ithr iraise iov nbias good

xbias   vin vdd vss pbias nbias pcas ncas ithr iraise iov bias
xgood   vin vdd vss vref ref good goodb supply_good
xota    vin vss fb ref amp pbias nbias pcas ncas ldo_ota
xlag    vin vss amp select selectb onh onl ldo_comp
xbuffer vin vss amp gate pbias good ldo_buffer
xpass   vin vddint gate good onh onl ldo_pass
xneut   vin vdd vss dgate gate neutralizer
xdiv    vin vdd vss vddint level trim4 trim3 trim2 trim1 trim0 fb tap_low
+       tap_high tap_low12 tap_high12 tap_ov select selectb ldo_divider
.ends ldo
