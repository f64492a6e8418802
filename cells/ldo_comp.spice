* ============================================================================
* ldo_comp.spice  lag compensation that follows the level
* ============================================================================
.subckt ldo_comp vin vss out select selectb onh onl

* ----------------------------------------------------------------------------
* Lag network
* ----------------------------------------------------------------------------
* Each level keeps its own Cc, so the loop state held at a level comes back
* with it. An up-hop winds the active Cc by 15 to 40 mV, and at 0.1 mA that
* held VDDINT above the band for 600 ns after a following down-hop.
xrc    out    comp   vss            rppd         w=1u     l=93.14u    $ 24 kOhm, gain 0.6 above the lag zero
xcch   comph  vin                   cap_cmim     w=81.65u l=81.65u    $ 10 pF, lag zero at 660 kHz; 20 pF slewed too slowly at power-up
xccl   compl  vin                   cap_cmim     w=81.65u l=81.65u    $ 10 pF, lag zero at 660 kHz
xswh   comp   onh    comph  vss     sg13_hv_nmos w=8u     l=0.45u ng=2 $ 1 kOhm, pole with Cc above 16 MHz
xswl   comp   onl    compl  vss     sg13_hv_nmos w=8u     l=0.45u ng=2 $ 1 kOhm, pole with Cc above 16 MHz

* half-size dummies take back the channel charge of each switch
xdmh   comph  onl    comph  vss     sg13_hv_nmos w=4u     l=0.45u ng=1
xdml   compl  onh    compl  vss     sg13_hv_nmos w=4u     l=0.45u ng=1
xdmc   comp   shortb comp   vss     sg13_hv_nmos w=4u     l=0.45u ng=1
xdmo   out    shortb out    vss     sg13_hv_nmos w=4u     l=0.45u ng=1
xdmcr  comp   shortrb comp  vss     sg13_hv_nmos w=4u     l=0.45u ng=1
xdmor  out    shortrb out   vss     sg13_hv_nmos w=4u     l=0.45u ng=1

* ----------------------------------------------------------------------------
* Tracking of the idle Cc
* ----------------------------------------------------------------------------
* Once a level has been held for about 2 us, the idle Cc follows the active
* one over 0.5 us, so a load change made at one level reaches the other. The
* wind-up of a short visit never leaks across, because at 0.1 mA a 1 mV error
* on the held Cc moves VDDINT by about 25 mV a microsecond.
xrtrk  comph  trk    vss            rppd         w=0.5u   l=97.2u     $ 50 kOhm
xmtrk  trk    track  compl  vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1 $ switch only
xmtrkp trk    trackb compl  vin     sg13_hv_pmos w=1u     l=0.45u ng=1 $ passes the idle Cc when VIN has lifted it at power-up

xmthc  thc    selectb vin   vin     sg13_hv_pmos w=0.3u   l=20u   ng=1 $ weak charge, about 2 us at typical
xcth   thc    vin                   cap_cmim     w=18.3u  l=18.3u     $ 0.5 pF to VIN, so tracking is on at power-up
xmthr  thc    selectb vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1 $ fast reset
xmtlc  tlc    select  vin   vin     sg13_hv_pmos w=0.3u   l=20u   ng=1 $ weak charge, about 2 us at typical
xctl   tlc    vin                   cap_cmim     w=18.3u  l=18.3u     $ 0.5 pF to VIN, so tracking is on at power-up
xmtlr  tlc    select  vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1 $ fast reset
xmthin hdoneb thc     vss   vss     sg13_hv_nmos w=0.5u   l=2u    ng=1 $ long L against crowbar current on the slow ramp
xmthip hdoneb thc     vin   vin     sg13_hv_pmos w=0.5u   l=2u    ng=1 $ long L against crowbar current on the slow ramp
xmtlin ldoneb tlc     vss   vss     sg13_hv_nmos w=0.5u   l=2u    ng=1 $ long L against crowbar current on the slow ramp
xmtlip ldoneb tlc     vin   vin     sg13_hv_pmos w=0.5u   l=2u    ng=1 $ long L against crowbar current on the slow ramp
xmtkn1 track  hdoneb  tk_s  vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1 $ NAND of the two inverted timers
xmtkn2 tk_s   ldoneb  vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmtkp1 track  hdoneb  vin   vin     sg13_hv_pmos w=0.5u   l=0.45u ng=1
xmtkp2 track  ldoneb  vin   vin     sg13_hv_pmos w=0.5u   l=0.45u ng=1
xmtbn  trackb track   vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmtbp  trackb track   vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1

* ----------------------------------------------------------------------------
* Cc selection, make before break
* ----------------------------------------------------------------------------
* Each output of the level shifter has one fast edge, so a latch set and reset
* by the two falling edges gives a level with fast edges both ways. A Cc switch
* closes at once and the other opens about 1 ns later, so comp always sees a
* Cc. Opened first, a Cc left comp floating for 3 ns while the dropper ran.
xmlan1 low    select  la_s  vss     sg13_hv_nmos w=1u     l=0.45u ng=1 $ NAND latch, set by a falling select
xmlan2 la_s   high    vss   vss     sg13_hv_nmos w=1u     l=0.45u ng=1
xmlap1 low    select  vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1
xmlap2 low    high    vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1
xmlbn1 high   selectb lb_s  vss     sg13_hv_nmos w=1u     l=0.45u ng=1 $ set by a falling selectb
xmlbn2 lb_s   low     vss   vss     sg13_hv_nmos w=1u     l=0.45u ng=1
xmlbp1 high   selectb vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1
xmlbp2 high   low     vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1

xmd1n  highb  high    vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1 $ delay, about 1 ns
xmd1p  highb  high    vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1
xmd2n  highd  highb   vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmd2p  highd  highb   vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1

* onh = high OR highd, onl = NOT (high AND highd)
xmohn1 onhb   high    oh_s  vss     sg13_hv_nmos w=1u     l=0.45u ng=1
xmohn2 oh_s   highd   vss   vss     sg13_hv_nmos w=1u     l=0.45u ng=1
xmohp1 onhb   high    vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1
xmohp2 onhb   highd   vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1
xmonhn onh    onhb    vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmonhp onh    onhb    vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1
xmoln1 onl    high    ol_s  vin     sg13_hv_pmos w=2u     l=0.45u ng=1
xmoln2 ol_s   highd   vin   vin     sg13_hv_pmos w=2u     l=0.45u ng=1
xmolp1 onl    high    vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmolp2 onl    highd   vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1

* ----------------------------------------------------------------------------
* Hop windows
* ----------------------------------------------------------------------------
* For about 27 ns after each fall of the level, out is tied to comp. The
* dropper swings VDDINT by 0.3 V in a few ns, which pulls the pass gate down
* through its Cgd, and the follower input with it. Held by Cc, the follower
* input stays put and the follower restores the pass gate in a few ns, where
* through Rc alone it took 30 ns at 2 mA. A fall served while VDDINT still
* overshoots an up-hop leaves the OTA pushing the pass off for about 25 ns at
* ss and -20 C; through Rc that sagged VDDINT to 0.883 V, so the tie lasts
* until the OTA has recovered.
xmwchg wchg   select  vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1 $ charge switch, rppd sets the slope
xrwin  wchg   wcap    vss           rppd         w=0.5u   l=116u      $ 60 kOhm with 0.45 pF, 27 ns
xcwin  wcap   vss                   cap_cmim     w=17.3u  l=17.3u     $ 0.45 pF
xmwrst wcap   select  vss   vss     sg13_hv_nmos w=1u     l=0.45u ng=1 $ fast reset
xmwin1 wendb  wcap    vss   vss     sg13_hv_nmos w=0.5u   l=1u    ng=1 $ long L against crowbar current on the slow ramp
xmwip1 wendb  wcap    vin   vin     sg13_hv_pmos w=1u     l=1u    ng=1 $ long L against crowbar current on the slow ramp
xmwin2 wend   wendb   vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmwip2 wend   wendb   vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1

* short = NOT (select OR wend)
xmshn1 short  select  vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmshn2 short  wend    vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmshp1 shortp select  vin   vin     sg13_hv_pmos w=2u     l=0.45u ng=1
xmshp2 short  wend    shortp vin    sg13_hv_pmos w=2u     l=0.45u ng=1
xmsbn  shortb short   vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmsbp  shortb short   vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1
xmtie  out    short   comp  vss     sg13_hv_nmos w=8u     l=0.45u ng=2 $ 1 kOhm against the 24 kOhm Rc

* The same window after each rise. The raiser lands VDDINT within a few ns while
* the OTA still sees the 0.9 V error, and through Rc alone it then pulled the pass
* on and lifted the landing by 12 to 36 mV.
xmwchr wchgr  selectb vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1 $ charge switch, rppd sets the slope
xrwinr wchgr  wcapr   vss           rppd         w=0.5u   l=116u      $ 60 kOhm with 0.45 pF, 27 ns
xcwinr wcapr  vss                   cap_cmim     w=17.3u  l=17.3u     $ 0.45 pF
xmwrsr wcapr  selectb vss   vss     sg13_hv_nmos w=1u     l=0.45u ng=1 $ fast reset
xmwir1 wendrb wcapr   vss   vss     sg13_hv_nmos w=0.5u   l=1u    ng=1 $ long L against crowbar current on the slow ramp
xmwipr wendrb wcapr   vin   vin     sg13_hv_pmos w=1u     l=1u    ng=1 $ long L against crowbar current on the slow ramp
xmwirq wendr  wendrb  vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmwipq wendr  wendrb  vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1

* shortr = NOT (selectb OR wendr)
xmsrn1 shortr selectb vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmsrn2 shortr wendr   vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmsrp1 shortrp selectb vin  vin     sg13_hv_pmos w=2u     l=0.45u ng=1
xmsrp2 shortr wendr   shortrp vin   sg13_hv_pmos w=2u     l=0.45u ng=1
xmsrbn shortrb shortr vss   vss     sg13_hv_nmos w=0.5u   l=0.45u ng=1
xmsrbp shortrb shortr vin   vin     sg13_hv_pmos w=1u     l=0.45u ng=1
xmtier out    shortr  comp  vss     sg13_hv_nmos w=8u     l=0.45u ng=2 $ as xmtie

.ends ldo_comp
