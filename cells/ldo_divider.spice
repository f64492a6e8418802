* ============================================================================
* ldo_divider.spice  compensated feedback divider, trim and level select
* ============================================================================
.subckt ldo_divider vin vdd vss vddint level trim4 trim3 trim2 trim1 trim0
+ fb tap_low tap_high tap_low12 tap_high12 tap_ov select selectb

* ----------------------------------------------------------------------------
* Trim chain
* ----------------------------------------------------------------------------
* Trim sits at the top of the string, so every tap moves by the same
* fraction, 700 Ohm (0.28 %) a step. A segment is in the string when its
* bit is 1. Switch gates swing to VDDINT through lv level shifters, which
* keeps VSG at the full VDDINT and every oxide below 1.32 V.
xrseg4 vddint chain3 vss       rppd w=1u l=43.32u   $ 11.2 kOhm, 16 steps
xrseg3 chain3 chain2 vss       rppd w=1u l=21.52u   $ 5.6 kOhm, 8 steps
xrseg2 chain2 chain1 vss       rppd w=1u l=10.63u   $ 2.8 kOhm, 4 steps
xrseg1 chain1 chain0 vss       rppd w=1u l=5.18u    $ 1.4 kOhm, 2 steps
xrseg0 chain0 top    vss       rppd w=1u l=2.45u    $ 700 Ohm, 0.28 % of 250 kOhm

* Wider switches lower the step error from their resistance, but their
* junctions are uncompensated and add tap error at the strobe.
xmsw4  chain3 gate4 vddint vddint sg13_lv_pmos w=20u l=0.13u ng=4 $ about 100 Ohm at VSG 0.86 V
xmsw3  chain2 gate3 chain3 vddint sg13_lv_pmos w=20u l=0.13u ng=4 $ about 100 Ohm at VSG 0.86 V
xmsw2  chain1 gate2 chain2 vddint sg13_lv_pmos w=20u l=0.13u ng=4 $ about 100 Ohm at VSG 0.86 V
xmsw1  chain0 gate1 chain1 vddint sg13_lv_pmos w=20u l=0.13u ng=4 $ about 100 Ohm at VSG 0.86 V
xmsw0  top    gate0 chain0 vddint sg13_lv_pmos w=20u l=0.13u ng=4 $ about 100 Ohm at VSG 0.86 V

* ----------------------------------------------------------------------------
* Fixed string
* ----------------------------------------------------------------------------
xrtop  top      tap_low  vss   rppd w=1u l=271.68u  $ 69.9 kOhm, less the switch resistance at 10000
xrlow  tap_low  fb09     vss   rppd w=1u l=7.01u    $ 1.87 kOhm, flag 10 mV below 0.9 V
xrmid  fb09     tap_high vss   rppd w=1u l=10.37u   $ 2.73 kOhm, flag 15 mV above 0.9 V
xrhigh tap_high tap_ov vss   rppd w=1u l=138.79u  $ 35.7 kOhm
xrov   tap_ov   tap_low12 vss  rppd w=1u l=8.12u    $ 2.16 kOhm, over-voltage stop at 1.17 V, above the top raise threshold
xrlow12 tap_low12 fb12   vss   rppd w=1u l=3.82u    $ 1.05 kOhm, flag 10 mV below 1.2 V
xrhigh12 fb12   tap_high12 vss rppd w=1u l=3.75u    $ 1.03 kOhm, flag 10 mV above 1.2 V
xrbot  tap_high12 vss    vss   rppd w=1u l=482.28u  $ 124 kOhm, with the part above half of 250 kOhm

* ----------------------------------------------------------------------------
* Tap capacitors
* ----------------------------------------------------------------------------
* Each tap has its own MIM divider from VDDINT, so it holds its ratio during
* a hop. The lower capacitor is trimmed with the same bits as the string,
* by switches at ground, so the capacitive ratio tracks the resistive one.
* Each lower capacitor allows for the node's own load: 0.05 pF of us_comp
* gate on the flag taps, the OTA input on the feedback taps, and half of
* each adjacent resistor.

* tap_low
xcuplow   vddint   tap_low   cap_cmim w=44.67u l=44.67u $ 3 pF
xcdnlow   tap_low  vss       cap_cmim w=27.73u l=27.73u $ 1.16 pF, ratio at 00000
xctlow0   tap_low  swlow0    cap_cmim w=2.83u  l=2.83u  $ 1 x 12.5 fF
xctlow1   tap_low  swlow1    cap_cmim w=4.02u  l=4.02u  $ 2 x 12.5 fF
xctlow2   tap_low  swlow2    cap_cmim w=5.71u  l=5.71u  $ 4 x 12.5 fF
xctlow3   tap_low  swlow3    cap_cmim w=8.10u  l=8.10u  $ 8 x 12.5 fF
xctlow4   tap_low  swlow4    cap_cmim w=11.48u l=11.48u $ 16 x 12.5 fF
xmtlow0   swlow0   trim0     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtlow1   swlow1   trim1     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtlow2   swlow2   trim2     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtlow3   swlow3   trim3     vss vss sg13_hv_nmos w=1u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtlow4   swlow4   trim4     vss vss sg13_hv_nmos w=2u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground

* fb09
xcupfb09  vddint   fb09      cap_cmim w=36.46u l=36.46u $ 2 pF
xcdnfb09  fb09     vss       cap_cmim w=23.47u l=23.47u $ 0.83 pF, ratio at 00000
xctfb090  fb09     swfb090   cap_cmim w=2.31u  l=2.31u  $ 1 x 8.4 fF
xctfb091  fb09     swfb091   cap_cmim w=3.29u  l=3.29u  $ 2 x 8.4 fF
xctfb092  fb09     swfb092   cap_cmim w=4.68u  l=4.68u  $ 4 x 8.4 fF
xctfb093  fb09     swfb093   cap_cmim w=6.64u  l=6.64u  $ 8 x 8.4 fF
xctfb094  fb09     swfb094   cap_cmim w=9.41u  l=9.41u  $ 16 x 8.4 fF
xmtfb090  swfb090  trim0     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtfb091  swfb091  trim1     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtfb092  swfb092  trim2     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtfb093  swfb093  trim3     vss vss sg13_hv_nmos w=1u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtfb094  swfb094  trim4     vss vss sg13_hv_nmos w=2u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground

* tap_high
xcuphigh  vddint   tap_high  cap_cmim w=44.67u l=44.67u $ 3 pF
xcdnhigh  tap_high vss       cap_cmim w=29.47u l=29.47u $ 1.31 pF, ratio at 00000
xcthigh0  tap_high swhigh0   cap_cmim w=2.87u  l=2.87u  $ 1 x 12.8 fF
xcthigh1  tap_high swhigh1   cap_cmim w=4.08u  l=4.08u  $ 2 x 12.8 fF
xcthigh2  tap_high swhigh2   cap_cmim w=5.79u  l=5.79u  $ 4 x 12.8 fF
xcthigh3  tap_high swhigh3   cap_cmim w=8.21u  l=8.21u  $ 8 x 12.8 fF
xcthigh4  tap_high swhigh4   cap_cmim w=11.64u l=11.64u $ 16 x 12.8 fF
xmthigh0  swhigh0  trim0     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmthigh1  swhigh1  trim1     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmthigh2  swhigh2  trim2     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmthigh3  swhigh3  trim3     vss vss sg13_hv_nmos w=1u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmthigh4  swhigh4  trim4     vss vss sg13_hv_nmos w=2u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground

* fb12
xcupfb12  vddint   fb12      cap_cmim w=31.57u l=31.57u $ 1.5 pF
xcdnfb12  fb12     vss       cap_cmim w=29.23u l=29.23u $ 1.29 pF, ratio at 00000
xctfb120  fb12     swfb120   cap_cmim w=2.31u  l=2.31u  $ 1 x 8.4 fF
xctfb121  fb12     swfb121   cap_cmim w=3.29u  l=3.29u  $ 2 x 8.4 fF
xctfb122  fb12     swfb122   cap_cmim w=4.68u  l=4.68u  $ 4 x 8.4 fF
xctfb123  fb12     swfb123   cap_cmim w=6.64u  l=6.64u  $ 8 x 8.4 fF
xctfb124  fb12     swfb124   cap_cmim w=9.41u  l=9.41u  $ 16 x 8.4 fF
xmtfb120  swfb120  trim0     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtfb121  swfb121  trim1     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtfb122  swfb122  trim2     vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtfb123  swfb123  trim3     vss vss sg13_hv_nmos w=1u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtfb124  swfb124  trim4     vss vss sg13_hv_nmos w=2u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground

* tap_low12
xcuplow12  vddint    tap_low12  cap_cmim w=44.67u l=44.67u $ 3 pF
xcdnlow12  tap_low12 vss        cap_cmim w=41.76u l=41.76u $ 2.62 pF, ratio at 00000 less its StrongARM
xctlow120  tap_low12 swlow120   cap_cmim w=3.28u  l=3.28u  $ 1 x 16.7 fF
xctlow121  tap_low12 swlow121   cap_cmim w=4.66u  l=4.66u  $ 2 x 16.7 fF
xctlow122  tap_low12 swlow122   cap_cmim w=6.61u  l=6.61u  $ 4 x 16.7 fF
xctlow123  tap_low12 swlow123   cap_cmim w=9.37u  l=9.37u  $ 8 x 16.7 fF
xctlow124  tap_low12 swlow124   cap_cmim w=13.28u l=13.28u $ 16 x 16.7 fF
xmtlow120  swlow120  trim0      vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtlow121  swlow121  trim1      vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtlow122  swlow122  trim2      vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtlow123  swlow123  trim3      vss vss sg13_hv_nmos w=1u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmtlow124  swlow124  trim4      vss vss sg13_hv_nmos w=2u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground

* tap_high12
xcuphigh12 vddint     tap_high12 cap_cmim w=44.67u l=44.67u $ 3 pF
xcdnhigh12 tap_high12 vss        cap_cmim w=42.52u l=42.52u $ 2.72 pF, ratio at 00000 less its StrongARM
xcthigh120 tap_high12 swhigh120  cap_cmim w=3.31u  l=3.31u  $ 1 x 16.9 fF
xcthigh121 tap_high12 swhigh121  cap_cmim w=4.70u  l=4.70u  $ 2 x 16.9 fF
xcthigh122 tap_high12 swhigh122  cap_cmim w=6.67u  l=6.67u  $ 4 x 16.9 fF
xcthigh123 tap_high12 swhigh123  cap_cmim w=9.45u  l=9.45u  $ 8 x 16.9 fF
xcthigh124 tap_high12 swhigh124  cap_cmim w=13.39u l=13.39u $ 16 x 16.9 fF
xmthigh120 swhigh120  trim0      vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmthigh121 swhigh121  trim1      vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmthigh122 swhigh122  trim2      vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmthigh123 swhigh123  trim3      vss vss sg13_hv_nmos w=1u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground
xmthigh124 swhigh124  trim4      vss vss sg13_hv_nmos w=2u   l=0.45u ng=1 $ hv, so an off switch stays off when its plate dips below ground

* tap_ov, untrimmed: a safety stop needs no better than the 4.4 % of the trim range
xcupov     vddint    tap_ov     cap_cmim w=31.57u l=31.57u $ 1.5 pF
xcdnov     tap_ov    vss        cap_cmim w=30.33u l=30.33u $ 1.39 pF, ratio at 10000 less the ov_stop input

* ----------------------------------------------------------------------------
* Level select
* ----------------------------------------------------------------------------
* The string stays fixed during a hop. level picks the tap in front of the
* OTA through hv switches driven from VIN.
xmselh fb12   select  fb     vss sg13_hv_nmos w=2u l=0.45u ng=1 $ drives only the OTA gate
xmsell fb09   selectb fb     vss sg13_hv_nmos w=2u l=0.45u ng=1 $ drives only the OTA gate

* ----------------------------------------------------------------------------
* Level bleed
* ----------------------------------------------------------------------------
* At the 0.9 V level the pass device gives more current for the same gate and
* the threshold string draws less, so at 0.1 mA VDDINT would sit 15 to 25 mV
* high for a microsecond after each down-hop while the OTA integrator moves.
* The bleed draws about 30 uA at the 0.9 V level only, which keeps the pass
* gate where it was at 1.2 V.
xrbleed vddint bleed  vss    rppd w=1u l=116u                       $ 30 kOhm, 30 uA at 0.9 V
xmbleed bleed  selectb vss   vss  sg13_hv_nmos w=4u l=0.45u ng=1    $ switch at ground, gate from VIN

* ----------------------------------------------------------------------------
* Level shifters
* ----------------------------------------------------------------------------
* minimum inverters, NMOS pull-downs that outrun the PMOS pull-ups at VDD 1.08 V

* level to VIN
xmlvip levelb  level   vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
xmlvin levelb  level   vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1
xmlsn1 selectb level   vss    vss    sg13_hv_nmos w=2u   l=0.45u ng=1
xmlsn2 select  levelb  vss    vss    sg13_hv_nmos w=2u   l=0.45u ng=1
xmlsp1 selectb select  vin    vin    sg13_hv_pmos w=0.3u l=1u    ng=1
xmlsp2 select  selectb vin    vin    sg13_hv_pmos w=0.3u l=1u    ng=1

* trim bits to VDDINT
xmi4p  trimb4  trim4   vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
xmi4n  trimb4  trim4   vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1
xms4n1 gateb4  trim4   vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms4n2 gate4   trimb4  vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms4p1 gateb4  gate4   vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1
xms4p2 gate4   gateb4  vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1

xmi3p  trimb3  trim3   vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
xmi3n  trimb3  trim3   vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1
xms3n1 gateb3  trim3   vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms3n2 gate3   trimb3  vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms3p1 gateb3  gate3   vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1
xms3p2 gate3   gateb3  vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1

xmi2p  trimb2  trim2   vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
xmi2n  trimb2  trim2   vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1
xms2n1 gateb2  trim2   vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms2n2 gate2   trimb2  vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms2p1 gateb2  gate2   vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1
xms2p2 gate2   gateb2  vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1

xmi1p  trimb1  trim1   vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
xmi1n  trimb1  trim1   vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1
xms1n1 gateb1  trim1   vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms1n2 gate1   trimb1  vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms1p1 gateb1  gate1   vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1
xms1p2 gate1   gateb1  vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1

xmi0p  trimb0  trim0   vdd    vdd    sg13_lv_pmos w=0.5u l=0.13u ng=1
xmi0n  trimb0  trim0   vss    vss    sg13_lv_nmos w=0.3u l=0.13u ng=1
xms0n1 gateb0  trim0   vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms0n2 gate0   trimb0  vss    vss    sg13_lv_nmos w=1u   l=0.13u ng=1
xms0p1 gateb0  gate0   vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1
xms0p2 gate0   gateb0  vddint vddint sg13_lv_pmos w=0.3u l=0.5u  ng=1
.ends ldo_divider

