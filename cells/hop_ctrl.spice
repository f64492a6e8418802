* ============================================================================
* hop_ctrl.spice  select mux, dropper latch, timers and strobes
* ============================================================================

.subckt hop_ctrl vdd vss selecthigh search_select search_own above code_in3 code_in2 code_in1 code_in0
+ level arm drive strobe preset code3 code2 code1 code0

* ----------------------------------------------------------------------------
* Input buffers
* ----------------------------------------------------------------------------

xnshb        shb      selecthigh vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpshb        shb      selecthigh vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnsselb      sselb    search_select vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpsselb      sselb    search_select vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnownb       ownb     search_own vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpownb       ownb     search_own vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnown        own      ownb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpown        own      ownb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* above is on the hop's critical path
xnaboveb     aboveb   above    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ drives the drive NOR
xpaboveb     aboveb   above    vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ twice the NMOS

xncb3        codeb3   code_in3 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpcb3        codeb3   code_in3 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnc3         code3    codeb3   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in thr_string
xpc3         code3    codeb3   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xncb2        codeb2   code_in2 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpcb2        codeb2   code_in2 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnc2         code2    codeb2   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in thr_string
xpc2         code2    codeb2   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xncb1        codeb1   code_in1 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpcb1        codeb1   code_in1 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnc1         code1    codeb1   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in thr_string
xpc1         code1    codeb1   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS
xncb0        codeb0   code_in0 vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpcb0        codeb0   code_in0 vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnc0         code0    codeb0   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ switch gates in thr_string
xpc0         code0    codeb0   vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* ----------------------------------------------------------------------------
* Select mux and level
* ----------------------------------------------------------------------------

xnmuxa1      sel      own      mux_na   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnmuxa2      mux_na   sselb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnmuxb1      sel      ownb     mux_nb   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnmuxb2      mux_nb   shb      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpmuxa1      mux_p    own      vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpmuxa2      mux_p    sselb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpmuxb1      sel      ownb     mux_p    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpmuxb2      sel      shb      mux_p    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xnselb       selb     sel      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpselb       selb     sel      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* The level follows a filtered select. A rise must last about 5 ns to be taken as a
* request, so a glitch moves neither the level nor VDDINT. A fall that comes before
* the armed timer runs out holds the level at 1.2 V until the dropper is fired, so
* that the loop does not turn the pass off while VDDINT waits above the band.
xpdlyg       dlyg_r   selb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyg       dlyg_r   g_c      vss      rppd      w=0.5u  l=54.6u    $ 28 kOhm with 0.25 pF, 5 ns
xcdlyg       g_c      vss               cap_cmim  w=12.9u  l=12.9u  $ with the rppd above
xndlyg       g_c      selb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xngs         gb       g_c      vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpgs         gb       g_c      vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnsfa        selfb    sel      sf_s     vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnsfb        sf_s     gd       vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpsfa        selfb    sel      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpsfb        selfb    gd       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xngd         gd       gb       vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpgd         gd       gb       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

xnself       self     selfb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpself       self     selfb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* request, set by a filtered rise and kept only while the hold is
xnreqa1      reqb     req      req_n    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnreqa2      req_n    hold     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnreqb       reqb     self     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpreqa1      req_p    req      vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xpreqa2      req_p    hold     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xpreqb       reqb     self     req_p    vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the a PMOS
xnreq        req      reqb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpreq        req      reqb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* level = filtered select, or a request still waiting for the timer
xnwaita      waitb    req      wait_s   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnwaitb      wait_s   t100b    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpwaita      waitb    req      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpwaitb      waitb    t100b    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xnlevela     level    selfb    level_s  vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series pair, drives the divider level shifters
xnlevelb     level_s  waitb    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ series pair, drives the divider level shifters
xplevela     level    selfb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ as the NMOS pair
xplevelb     level    waitb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ as the NMOS pair

* ----------------------------------------------------------------------------
* Arm hold
* ----------------------------------------------------------------------------

* hold is set by a high select and cleared once a falling edge has been served, so an early
* falling edge keeps the comparator armed until the 100 ns timer runs out.
xnholda1     holdb    hold     hold_n   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnholda2     hold_n   clrb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnholdb      holdb    sel      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpholda1     hold_p   hold     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xpholda2     hold_p   clrb     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b PMOS
xpholdb      holdb    sel      hold_p   vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the a PMOS
xnhold       hold     holdb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xphold       hold     holdb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnarm        arm      holdb    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ arm switch and comparator bias gates
xparm        arm      holdb    vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ twice the NMOS

* 100 ns armed timer, 125 ns at typical so that the fast corner stays above 100 ns
xpdlyt100    dlyt100_r holdb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyt100    dlyt100_r t100     vss      rppd      w=0.5u  l=278u     $ 145 kOhm with 1.5 pF, 127 ns
xcdlyt100    t100     vss               cap_cmim  w=31.6u  l=31.6u  $ with the rppd above
xndlyt100    t100     holdb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnt100s      t100b    t100     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpt100s      t100b    t100     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp

* armed comes about 8 ns after the timer. A fall that waited for the timer is then
* served after the level has dropped, so the hop window is open and the pass gate has
* left the up-hop drive before the dropper fires. With 2 ns, VDDINT rose 10 mV after
* such a landing at fast_hot.
xpdlyad      dlyad_r  t100b    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlyad      dlyad_r  ad_c     vss      rppd      w=0.5u  l=78u      $ 40 kOhm with 0.25 pF, 8 ns
xcdlyad      ad_c     vss               cap_cmim  w=12.9u  l=12.9u  $ with the rppd above
xndlyad      ad_c     t100b    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnads        adb      ad_c     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpads        adb      ad_c     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnad         armed    adb      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpad         armed    adb      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* ----------------------------------------------------------------------------
* Dropper latch
* ----------------------------------------------------------------------------

* set once per falling edge, after the timer and before the fired flag
xnseta       setb     armed    set_s1   vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1   $ series three, three times the inverter
xnsetb       set_s1   selb     set_s2   vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1   $ series three, three times the inverter
xnsetc       set_s2   firedb   vss      vss  sg13_lv_nmos  w=1.5u   l=0.13u  ng=1   $ series three, three times the inverter
xpseta       setb     armed    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpsetb       setb     selb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpsetc       setb     firedb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xnset        set      setb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpset        set      setb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* Reset wins: comparator below, timeout or a high select. The select term also gives the
* latch and its timeout loop a single operating point, which they lack without it.
xnrsta       rstb     aboveb   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xnrstb       rstb     tmo      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xnrstc       rstb     sel      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ as the inverter NMOS
xprsta       rst_s1   aboveb   vdd      vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1   $ series three, three times the inverter
xprstb       rst_s2   tmo      rst_s1   vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1   $ series three, three times the inverter
xprstc       rstb     sel      rst_s2   vdd  sg13_lv_pmos  w=3u     l=0.13u  ng=1   $ series three, three times the inverter
xnlatcha1    latchb   set      latch_n  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnlatcha2    latchb   latch    latch_n  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnlatchb     latch_n  rstb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the a NMOS
xplatcha1    latch_p  set      vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xplatcha2    latchb   latch    latch_p  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xplatchb     latchb   rstb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnlatch      latch    latchb   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xplatch      latch    latchb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* drive = latch AND above
xndrivea     drive    latchb   vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ drives the drop_driver input, 20 fF
xndriveb     drive    aboveb   vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ drives the drop_driver input, 20 fF
xpdrivea     drive_s  latchb   vdd      vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS
xpdriveb     drive    aboveb   drive_s  vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ series pair, four times the NMOS

* fired flag, cleared by a high select
xnfireda1    firedb   latch    fired_n  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnfireda2    firedb   fired    fired_n  vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the b NMOS
xnfiredb     fired_n  selb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series with the a NMOS
xpfireda1    fired_p  latch    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpfireda2    firedb   fired    fired_p  vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series pair, twice the inverter
xpfiredb     firedb   selb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnfired      fired    firedb   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpfired      fired    firedb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* 8 ns timeout
xpdlytmo     dlytmo_r latchb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlytmo     dlytmo_r tmo_c    vss      rppd      w=0.5u  l=42u      $ 22 kOhm with 0.5 pF, 8 ns
xcdlytmo     tmo_c    vss               cap_cmim  w=18.3u  l=18.3u  $ with the rppd above
xndlytmo     tmo_c    latchb   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xntmos       tmob     tmo_c    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xptmos       tmob     tmo_c    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xntmo        tmo      tmob     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xptmo        tmo      tmob     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* ----------------------------------------------------------------------------
* Disarm
* ----------------------------------------------------------------------------

* The window is delayed by about 0.7 ns so that the latch has been set before the clear
* is looked at. A window with the latch still low means the comparator was below, and
* the hold is cleared without firing.
xnwina       winb     armed    win_s    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnwinb       win_s    selb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpwina       winb     armed    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpwinb       winb     selb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpdlywd      dlywd_r  winb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlywd      dlywd_r  wd_c     vss      rppd      w=0.5u  l=39u      $ 20 kOhm with 50 fF
xcdlywd      wd_c     vss               cap_cmim  w=5.77u  l=5.77u  $ with the rppd above
xndlywd      wd_c     winb     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnwds        wdb      wd_c     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xpwds        wdb      wd_c     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnwd         wd       wdb      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpwd         wd       wdb      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnclra       clrb     wd       clr_s    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnclrb       clr_s    latchb   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpclra       clrb     wd       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpclrb       clrb     latchb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS

* ----------------------------------------------------------------------------
* Strobe and preset
* ----------------------------------------------------------------------------

* strobe from 3 to 6 ns after the dropper has been released
xndonea      doneb    fired    done_s   vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xndoneb      done_s   latchb   vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpdonea      doneb    fired    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpdoneb      doneb    latchb   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpdlys3      dlys3_r  doneb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlys3      dlys3_r  s3_c     vss      rppd      w=0.5u  l=30.5u    $ 15.7 kOhm with 0.2 pF, 3 ns
xcdlys3      s3_c     vss               cap_cmim  w=11.55u l=11.55u $ with the rppd above
xndlys3      s3_c     doneb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xpdlys6      dlys6_r  doneb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlys6      dlys6_r  s6_c     vss      rppd      w=0.5u  l=38u      $ 19.5 kOhm with 0.4 pF, 6 ns
xcdlys6      s6_c     vss               cap_cmim  w=16.33u l=16.33u $ with the rppd above
xndlys6      s6_c     doneb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xns3s        s3b      s3_c     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xps3s        s3b      s3_c     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xns3         s3       s3b      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xps3         s3       s3b      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xns6s        s6b      s6_c     vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xps6s        s6b      s6_c     vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnstrobea    strobeb  s3       strobe_s vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xnstrobeb    strobe_s s6b      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair, twice the inverter
xpstrobea    strobeb  s3       vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xpstrobeb    strobeb  s6b      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ as the inverter PMOS
xnstrobe     strobe   strobeb  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives both StrongARM clock buffers
xpstrobe     strobe   strobeb  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* preset for 2 ns after each falling select
xpdlypre     dlypre_r sel      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ charge switch, rppd sets the slope
xrdlypre     dlypre_r pre_c    vss      rppd      w=0.5u  l=41u      $ 21 kOhm with 0.15 pF, 2 ns
xcdlypre     pre_c    vss               cap_cmim  w=10u    l=10u    $ with the rppd above
xndlypre     pre_c    sel      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ fast reset
xnpres       preb     pre_c    vss      vss  sg13_lv_nmos  w=0.5u   l=1u     ng=1   $ long L against crowbar current on the slow ramp
xppres       preb     pre_c    vdd      vdd  sg13_lv_pmos  w=1u     l=1u     ng=1   $ long L against crowbar current on the slow ramp
xnpre        pre      preb     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xppre        pre      preb     vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnpreseta    preset   sel      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the us_comp preset buffer
xnpresetb    preset   pre      vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the us_comp preset buffer
xppreseta    preset_s sel      vdd      vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ series pair, twice the inverter
xppresetb    preset   pre      preset_s vdd  sg13_lv_pmos  w=4u     l=0.13u  ng=2   $ series pair, twice the inverter

.ends hop_ctrl
