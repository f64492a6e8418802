* ============================================================================
* us_comp.spice  StrongARM flags of both levels
* ============================================================================

.subckt us_comp vdd vss tap_low tap_high tap_low12 tap_high12 vref strobe preset level flag_low flag_high

* VREF filters
* Each StrongARM draws its channel charge from both inputs at the strobe. Each gets its
* own filtered copy of VREF with about the capacitance of a tap, so that the kick is
* common mode and stays off the shared VREF.
xrreflo      vref     vreflo   vss      rppd      w=0.5u  l=77.8u    $ 40 kOhm, no DC current
xcreflo      vreflo   vss               cap_cmim  w=57.7u  l=57.7u  $ 5 pF, as a tap of the divider
xrrefhi      vref     vrefhi   vss      rppd      w=0.5u  l=77.8u    $ 40 kOhm, no DC current
xcrefhi      vrefhi   vss               cap_cmim  w=57.7u  l=57.7u  $ 5 pF, as a tap of the divider
xrreflo12    vref     vreflo12 vss      rppd      w=0.5u  l=77.8u    $ 40 kOhm, no DC current
xcreflo12    vreflo12 vss               cap_cmim  w=57.7u  l=57.7u  $ 5 pF, as a tap of the divider
xrrefhi12    vref     vrefhi12 vss      rppd      w=0.5u  l=77.8u    $ 40 kOhm, no DC current
xcrefhi12    vrefhi12 vss               cap_cmim  w=57.7u  l=57.7u  $ 5 pF, as a tap of the divider

* clock and preset buffers
xnstb1       strobeb  strobe   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xpstb1       strobeb  strobe   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnstb2       clk      strobeb  vss      vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   $ four tails and sixteen reset gates
xpstb2       clk      strobeb  vdd      vdd  sg13_lv_pmos  w=8u     l=0.13u  ng=4   $ twice the NMOS
xnpre1       presetb  preset   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xppre1       presetb  preset   vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS
xnpre2       pre      presetb  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ four latches
xppre2       pre      presetb  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* ----------------------------------------------------------------------------
* lo_flag, set when tap_low below vref
* ----------------------------------------------------------------------------

* StrongARM
xnlotail     lo_t     clk      vss      vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   $ fast discharge of the input pair
xnloina      lo_pa    vreflo   lo_t     vss  sg13_lv_nmos  w=20u    l=2u     ng=4   $ 40 um2 for 3 mV offset at 3 sigma
xnloinb      lo_pb    tap_low  lo_t     vss  sg13_lv_nmos  w=20u    l=2u     ng=4   $ matched to the other input
xnlolta      lo_oa    lo_ob    lo_pa    vss  sg13_lv_nmos  w=2u     l=0.25u  ng=1   $ L above minimum for latch offset
xnloltb      lo_ob    lo_oa    lo_pb    vss  sg13_lv_nmos  w=2u     l=0.25u  ng=1   $ matched to lta
xplolta      lo_oa    lo_ob    vdd      vdd  sg13_lv_pmos  w=2u     l=0.25u  ng=1   $ L above minimum for latch offset
xploltb      lo_ob    lo_oa    vdd      vdd  sg13_lv_pmos  w=2u     l=0.25u  ng=1   $ matched to lta
xplorsoa     lo_oa    clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xplorsob     lo_ob    clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xplorspa     lo_pa    clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xplorspb     lo_pb    clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge

* Low-threshold inverters, so the common-mode dip at the start of a decision
* does not reach the flag latch.
xnlosa       lo_sa    lo_oa    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ threshold near 0.35 V
xplosa       lo_sa    lo_oa    vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ weak pull-up lowers the threshold
xnlosb       lo_sb    lo_ob    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ threshold near 0.35 V
xplosb       lo_sb    lo_ob    vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ weak pull-up lowers the threshold

* flag latch, set by preset or a tripped decision
xnloqa       lo_q     lo_sb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnloqb       lo_q     lo_qb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xploqa       lo_qp    lo_sb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ series pair
xploqb       lo_q     lo_qb    lo_qp    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ series pair
xnloqba      lo_qb    lo_sa    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnloqbb      lo_qb    pre      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnloqbc      lo_qb    lo_q     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xploqba      lo_qp1   lo_sa    vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xploqbb      lo_qp2   pre      lo_qp1   vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xploqbc      lo_qb    lo_q     lo_qp2   vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xnloout      lo_flag  lo_qb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the level mux
xploout      lo_flag  lo_qb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* ----------------------------------------------------------------------------
* hi_flag, set when tap_high above vref
* ----------------------------------------------------------------------------

* StrongARM
xnhitail     hi_t     clk      vss      vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   $ fast discharge of the input pair
xnhiina      hi_pa    tap_high hi_t     vss  sg13_lv_nmos  w=20u    l=2u     ng=4   $ 40 um2 for 3 mV offset at 3 sigma
xnhiinb      hi_pb    vrefhi   hi_t     vss  sg13_lv_nmos  w=20u    l=2u     ng=4   $ matched to the other input
xnhilta      hi_oa    hi_ob    hi_pa    vss  sg13_lv_nmos  w=2u     l=0.25u  ng=1   $ L above minimum for latch offset
xnhiltb      hi_ob    hi_oa    hi_pb    vss  sg13_lv_nmos  w=2u     l=0.25u  ng=1   $ matched to lta
xphilta      hi_oa    hi_ob    vdd      vdd  sg13_lv_pmos  w=2u     l=0.25u  ng=1   $ L above minimum for latch offset
xphiltb      hi_ob    hi_oa    vdd      vdd  sg13_lv_pmos  w=2u     l=0.25u  ng=1   $ matched to lta
xphirsoa     hi_oa    clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xphirsob     hi_ob    clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xphirspa     hi_pa    clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xphirspb     hi_pb    clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge

* Low-threshold inverters, so the common-mode dip at the start of a decision
* does not reach the flag latch.
xnhisa       hi_sa    hi_oa    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ threshold near 0.35 V
xphisa       hi_sa    hi_oa    vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ weak pull-up lowers the threshold
xnhisb       hi_sb    hi_ob    vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ threshold near 0.35 V
xphisb       hi_sb    hi_ob    vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ weak pull-up lowers the threshold

* flag latch, set by preset or a tripped decision
xnhiqa       hi_q     hi_sb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnhiqb       hi_q     hi_qb    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xphiqa       hi_qp    hi_sb    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ series pair
xphiqb       hi_q     hi_qb    hi_qp    vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ series pair
xnhiqba      hi_qb    hi_sa    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnhiqbb      hi_qb    pre      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnhiqbc      hi_qb    hi_q     vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xphiqba      hi_qp1   hi_sa    vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xphiqbb      hi_qp2   pre      hi_qp1   vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xphiqbc      hi_qb    hi_q     hi_qp2   vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xnhiout      hi_flag  hi_qb    vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the level mux
xphiout      hi_flag  hi_qb    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* ----------------------------------------------------------------------------
* low flag of the 1.2 V level
* ----------------------------------------------------------------------------

* StrongARM
xnlo12tail   lo12_t   clk      vss      vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   $ fast discharge of the input pair
xnlo12ina    lo12_pa  vreflo12 lo12_t   vss  sg13_lv_nmos  w=20u    l=2u     ng=4   $ 40 um2 for 3 mV offset at 3 sigma
xnlo12inb    lo12_pb  tap_low12 lo12_t   vss  sg13_lv_nmos  w=20u    l=2u     ng=4   $ matched to the other input
xnlo12lta    lo12_oa  lo12_ob  lo12_pa  vss  sg13_lv_nmos  w=2u     l=0.25u  ng=1   $ L above minimum for latch offset
xnlo12ltb    lo12_ob  lo12_oa  lo12_pb  vss  sg13_lv_nmos  w=2u     l=0.25u  ng=1   $ matched to lta
xplo12lta    lo12_oa  lo12_ob  vdd      vdd  sg13_lv_pmos  w=2u     l=0.25u  ng=1   $ L above minimum for latch offset
xplo12ltb    lo12_ob  lo12_oa  vdd      vdd  sg13_lv_pmos  w=2u     l=0.25u  ng=1   $ matched to lta
xplo12rsoa   lo12_oa  clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xplo12rsob   lo12_ob  clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xplo12rspa   lo12_pa  clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xplo12rspb   lo12_pb  clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge

* Low-threshold inverters, so the common-mode dip at the start of a decision
* does not reach the flag latch.
xnlo12sa     lo12_sa  lo12_oa  vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ threshold near 0.35 V
xplo12sa     lo12_sa  lo12_oa  vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ weak pull-up lowers the threshold
xnlo12sb     lo12_sb  lo12_ob  vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ threshold near 0.35 V
xplo12sb     lo12_sb  lo12_ob  vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ weak pull-up lowers the threshold

* flag latch, set by preset or a tripped decision
xnlo12qa     lo12_q   lo12_sb  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnlo12qb     lo12_q   lo12_qb  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xplo12qa     lo12_qp  lo12_sb  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ series pair
xplo12qb     lo12_q   lo12_qb  lo12_qp  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ series pair
xnlo12qba    lo12_qb  lo12_sa  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnlo12qbb    lo12_qb  pre      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnlo12qbc    lo12_qb  lo12_q   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xplo12qba    lo12_qp1 lo12_sa  vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xplo12qbb    lo12_qp2 pre      lo12_qp1 vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xplo12qbc    lo12_qb  lo12_q   lo12_qp2 vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xnlo12out    lo12_flag lo12_qb  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the level mux
xplo12out    lo12_flag lo12_qb  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* ----------------------------------------------------------------------------
* high flag of the 1.2 V level
* ----------------------------------------------------------------------------

* StrongARM
xnhi12tail   hi12_t   clk      vss      vss  sg13_lv_nmos  w=4u     l=0.13u  ng=2   $ fast discharge of the input pair
xnhi12ina    hi12_pa  tap_high12 hi12_t   vss  sg13_lv_nmos  w=20u    l=2u     ng=4   $ 40 um2 for 3 mV offset at 3 sigma
xnhi12inb    hi12_pb  vrefhi12 hi12_t   vss  sg13_lv_nmos  w=20u    l=2u     ng=4   $ matched to the other input
xnhi12lta    hi12_oa  hi12_ob  hi12_pa  vss  sg13_lv_nmos  w=2u     l=0.25u  ng=1   $ L above minimum for latch offset
xnhi12ltb    hi12_ob  hi12_oa  hi12_pb  vss  sg13_lv_nmos  w=2u     l=0.25u  ng=1   $ matched to lta
xphi12lta    hi12_oa  hi12_ob  vdd      vdd  sg13_lv_pmos  w=2u     l=0.25u  ng=1   $ L above minimum for latch offset
xphi12ltb    hi12_ob  hi12_oa  vdd      vdd  sg13_lv_pmos  w=2u     l=0.25u  ng=1   $ matched to lta
xphi12rsoa   hi12_oa  clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xphi12rsob   hi12_ob  clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xphi12rspa   hi12_pa  clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge
xphi12rspb   hi12_pb  clk      vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ precharge

* Low-threshold inverters, so the common-mode dip at the start of a decision
* does not reach the flag latch.
xnhi12sa     hi12_sa  hi12_oa  vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ threshold near 0.35 V
xphi12sa     hi12_sa  hi12_oa  vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ weak pull-up lowers the threshold
xnhi12sb     hi12_sb  hi12_ob  vss      vss  sg13_lv_nmos  w=2u     l=0.13u  ng=1   $ threshold near 0.35 V
xphi12sb     hi12_sb  hi12_ob  vdd      vdd  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1   $ weak pull-up lowers the threshold

* flag latch, set by preset or a tripped decision
xnhi12qa     hi12_q   hi12_sb  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnhi12qb     hi12_q   hi12_qb  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xphi12qa     hi12_qp  hi12_sb  vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ series pair
xphi12qb     hi12_q   hi12_qb  hi12_qp  vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ series pair
xnhi12qba    hi12_qb  hi12_sa  vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnhi12qbb    hi12_qb  pre      vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xnhi12qbc    hi12_qb  hi12_q   vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xphi12qba    hi12_qp1 hi12_sa  vdd      vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xphi12qbb    hi12_qp2 pre      hi12_qp1 vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xphi12qbc    hi12_qb  hi12_q   hi12_qp2 vdd  sg13_lv_pmos  w=1.5u   l=0.13u  ng=1   $ series three
xnhi12out    hi12_flag hi12_qb  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the level mux
xphi12out    hi12_flag hi12_qb  vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* ----------------------------------------------------------------------------
* Level mux
* ----------------------------------------------------------------------------

* The flags of the level in use reach the pins. Every StrongARM stays on its own tap, so
* each tap keeps the load its MIM ratio allows for.
xnlvb        levelb   level    vss      vss  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1   $ minimum
xplvb        levelb   level    vdd      vdd  sg13_lv_pmos  w=1u     l=0.13u  ng=1   $ twice the NMOS

* flag_low = level ? lo12_flag : lo_flag
xnmla1       fl_b     level    fl_s1    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair
xnmla2       fl_s1    lo12_flag vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair
xnmlb1       fl_b     levelb   fl_s2    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair
xnmlb2       fl_s2    lo_flag  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair
xpmla1       fl_p     level    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b pair
xpmla2       fl_p     lo12_flag vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b pair
xpmlb1       fl_b     levelb   fl_p     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the a pair
xpmlb2       fl_b     lo_flag  fl_p     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the a pair
xnmlo        flag_low fl_b     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the search logic input
xpmlo        flag_low fl_b     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

* flag_high = level ? hi12_flag : hi_flag
xnmha1       fh_b     level    fh_s1    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair
xnmha2       fh_s1    hi12_flag vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair
xnmhb1       fh_b     levelb   fh_s2    vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair
xnmhb2       fh_s2    hi_flag  vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ series pair
xpmha1       fh_p     level    vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b pair
xpmha2       fh_p     hi12_flag vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the b pair
xpmhb1       fh_b     levelb   fh_p     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the a pair
xpmhb2       fh_b     hi_flag  fh_p     vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ series with the a pair
xnmho        flag_high fh_b     vss      vss  sg13_lv_nmos  w=1u     l=0.13u  ng=1   $ drives the search logic input
xpmho        flag_high fh_b     vdd      vdd  sg13_lv_pmos  w=2u     l=0.13u  ng=1   $ twice the NMOS

.ends us_comp
