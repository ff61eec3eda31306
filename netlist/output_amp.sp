.subckt output_amp in_fast in_slow vcm ibias settle settle_boost rin_fast rin_slow
+ rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4 bias_seg0 bias_seg1 bias_seg2 out fb pin vdd vss

* CONTROL INVERTERS
xip_bias_seg0 bias_seg0_b bias_seg0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ minimum size, drives switch gates only
xin_bias_seg0 bias_seg0_b bias_seg0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip_bias_seg1 bias_seg1_b bias_seg1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin_bias_seg1 bias_seg1_b bias_seg1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip_bias_seg2 bias_seg2_b bias_seg2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin_bias_seg2 bias_seg2_b bias_seg2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
xip_settle_boost settle_boost_b settle_boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xin_settle_boost settle_boost_b settle_boost vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* BIAS
xpb ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u   $ 5 uA diode, unit of the tails
xpr rep ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u     $ 5 uA to the replica at every bias code
xrc rep nrep vss rppd w=0.5u l=107u                                                         $ 55 kOhm lifts the cascode gate 0.27 V
xnr nrep nrep vss vss sg13_lv_nmos w=2.5u l=0.5u ng=2 ad=0.425p as=0.85p pd=3.18u ps=6.36u  $ two 2.5 uA units, 1/20 of the output NMOS

* INPUT PAIR AND FOLD, BASE
xpt tail ibias vdd vdd sg13_lv_pmos w=16u l=0.5u ng=2 ad=2.72p as=5.44p pd=16.7u ps=33.4u     $ 10 uA tail, 2 diode units
xpi foldl inn tail tail sg13_lv_pmos w=10u l=0.36u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u     $ segment density at four times the area, for offset
xpv foldr vcm tail tail sg13_lv_pmos w=10u l=0.36u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xns1 foldl nrep vss vss sg13_lv_nmos w=3.75u l=0.5u ng=3 ad=0.85p as=0.85p pd=6.36u ps=6.36u  $ 7.5 uA sink, 3 replica units
xns2 foldr nrep vss vss sg13_lv_nmos w=3.75u l=0.5u ng=3 ad=0.85p as=0.85p pd=6.36u ps=6.36u
xpm1 mir mir vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u        $ 1u finger for each 2.5 uA, the output PMOS density, so gp rests at its gate voltage
xpm2 gp mir vdd vdd sg13_lv_pmos w=1u l=0.2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* SEGMENTS ON BIAS_SEG0
xtg_on_s0 tg_s0 bias_seg0_b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ gate switches carry no DC
xtg_off_s0 tg_s0 bias_seg0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg_on_s0 sg_s0 bias_seg0 nrep vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg_off_s0 sg_s0 bias_seg0_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmg_on_s0 mg_s0 bias_seg0_b mir vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmg_off_s0 mg_s0 bias_seg0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt_s0 tail_s0 tg_s0 vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=33.4u ps=50u             $ 20 uA tail, 4 diode units
xpi_s0 foldl inn tail_s0 tail_s0 sg13_lv_pmos w=10u l=0.18u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u        $ 2 units of 5u/0.18u, 5 uA each
xpv_s0 foldr vcm tail_s0 tail_s0 sg13_lv_pmos w=10u l=0.18u ng=2 ad=1.7p as=3.4p pd=10.7u ps=21.4u
xns1_s0 foldl sg_s0 vss vss sg13_lv_nmos w=7.5u l=0.5u ng=6 ad=1.28p as=1.7p pd=9.54u ps=12.7u            $ 15 uA sink, 6 replica units
xns2_s0 foldr sg_s0 vss vss sg13_lv_nmos w=7.5u l=0.5u ng=6 ad=1.28p as=1.7p pd=9.54u ps=12.7u
xpm1_s0 mir mg_s0 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u
xpm2_s0 gp mg_s0 vdd vdd sg13_lv_pmos w=2u l=0.2u ng=2 ad=0.34p as=0.68p pd=2.68u ps=5.36u

* SEGMENTS ON BIAS_SEG1
xtg_on_s1 tg_s1 bias_seg1_b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtg_off_s1 tg_s1 bias_seg1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg_on_s1 sg_s1 bias_seg1 nrep vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg_off_s1 sg_s1 bias_seg1_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmg_on_s1 mg_s1 bias_seg1_b mir vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmg_off_s1 mg_s1 bias_seg1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt_s1 tail_s1 tg_s1 vdd vdd sg13_lv_pmos w=80u l=0.5u ng=10 ad=13.6p as=16.3p pd=83.4u ps=100u   $ 50 uA tail, 10 diode units
xpi_s1 foldl inn tail_s1 tail_s1 sg13_lv_pmos w=25u l=0.18u ng=5 ad=5.1p as=5.1p pd=32u ps=32u    $ 5 units of 5u/0.18u, 5 uA each
xpv_s1 foldr vcm tail_s1 tail_s1 sg13_lv_pmos w=25u l=0.18u ng=5 ad=5.1p as=5.1p pd=32u ps=32u
xns1_s1 foldl sg_s1 vss vss sg13_lv_nmos w=18.75u l=0.5u ng=15 ad=3.4p as=3.4p pd=25.4u ps=25.4u  $ 37.5 uA sink, 15 replica units
xns2_s1 foldr sg_s1 vss vss sg13_lv_nmos w=18.75u l=0.5u ng=15 ad=3.4p as=3.4p pd=25.4u ps=25.4u
xpm1_s1 mir mg_s1 vdd vdd sg13_lv_pmos w=5u l=0.2u ng=5 ad=1.02p as=1.02p pd=8.04u ps=8.04u
xpm2_s1 gp mg_s1 vdd vdd sg13_lv_pmos w=5u l=0.2u ng=5 ad=1.02p as=1.02p pd=8.04u ps=8.04u

* SEGMENTS ON BIAS_SEG2
xtg_on_s2 tg_s2 bias_seg2_b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtg_off_s2 tg_s2 bias_seg2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg_on_s2 sg_s2 bias_seg2 nrep vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xsg_off_s2 sg_s2 bias_seg2_b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmg_on_s2 mg_s2 bias_seg2_b mir vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xmg_off_s2 mg_s2 bias_seg2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpt_s2 tail_s2 tg_s2 vdd vdd sg13_lv_pmos w=256u l=0.5u ng=32 ad=43.5p as=46.2p pd=267u ps=284u        $ 160 uA tail, 32 diode units
xpi_s2 foldl inn tail_s2 tail_s2 sg13_lv_pmos w=80u l=0.18u ng=16 ad=13.6p as=15.3p pd=85.4u ps=96.1u  $ 16 units of 5u/0.18u, 5 uA each
xpv_s2 foldr vcm tail_s2 tail_s2 sg13_lv_pmos w=80u l=0.18u ng=16 ad=13.6p as=15.3p pd=85.4u ps=96.1u
xns1_s2 foldl sg_s2 vss vss sg13_lv_nmos w=60u l=0.5u ng=48 ad=10.2p as=10.6p pd=76.3u ps=79.5u        $ 120 uA sink, 48 replica units
xns2_s2 foldr sg_s2 vss vss sg13_lv_nmos w=60u l=0.5u ng=48 ad=10.2p as=10.6p pd=76.3u ps=79.5u
xpm1_s2 mir mg_s2 vdd vdd sg13_lv_pmos w=16u l=0.2u ng=16 ad=2.72p as=3.06p pd=21.4u ps=24.1u
xpm2_s2 gp mg_s2 vdd vdd sg13_lv_pmos w=16u l=0.2u ng=16 ad=2.72p as=3.06p pd=21.4u ps=24.1u

* CASCODES
xnc1 mir rep foldl vss sg13_lv_nmos w=24u l=0.2u ng=24 ad=4.08p as=4.42p pd=32.2u ps=34.8u  $ one 1u finger for each 2.5 uA unit of fold current
xnc2 gp rep foldr vss sg13_lv_nmos w=24u l=0.2u ng=24 ad=4.08p as=4.42p pd=32.2u ps=34.8u

* CLASS-AB OUTPUT
xpo out gp vdd vdd sg13_lv_pmos w=40u l=0.2u ng=20 ad=6.8p as=7.48p pd=46.8u ps=51.5u  $ 100 uA, 40 mirror units
xno out gn vss vss sg13_lv_nmos w=50u l=0.5u ng=40 ad=8.5p as=8.93p pd=63.6u ps=66.8u  $ 100 uA, 40 replica units, long for low DIBL
xcab gp gn cap_cmim w=70.7u l=70.7u                                                    $ 7.5 pF, 18 times the NMOS gate load
xrab nrep gn vss rhigh w=0.5u l=179.2u                                                 $ 580 kOhm at tt, 37 kHz corner with Cab

* SETTLE PATHS
* Both switches pull gn to a replica level while settle is high, so Cab settles with
* 2 R Cab. settle_boost adds xsb at 5 and 10 MHz. Its replica runs four times xnr's
* current at xnr's density, so gn rests at the same voltage on either path and steps by
* no more than the replicas' mismatch when the window closes.
xss gn settle nsettle vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u       $ 0.6 to 2.9 kOhm on
xrs nsettle nrep vss rppd w=0.5u l=19.2u                                                           $ 10 kOhm, the replica node adds about 8 kOhm
xsb gn settle_boost nboost vss sg13_lv_nmos w=4u l=0.13u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u  $ 0.3 to 1.5 kOhm on
xtgb_on tgb settle_boost_b ibias vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xtgb_off tgb settle_boost vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xpbst repb tgb vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=5.44p as=8.16p pd=33.4u ps=50u            $ 20 uA, four times xpr
xrcb1 repb nboost vss rppd w=0.5u l=107u                                                           $ four xrc units in parallel, same drop as xrc
xrcb2 repb nboost vss rppd w=0.5u l=107u
xrcb3 repb nboost vss rppd w=0.5u l=107u
xrcb4 repb nboost vss rppd w=0.5u l=107u
xnbst nboost nboost vss vss sg13_lv_nmos w=10u l=0.5u ng=8 ad=1.7p as=2.12p pd=12.7u ps=15.9u      $ four times xnr at its density, about 2 kOhm
xnbpd nboost settle_boost_b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* COMPENSATION
xcc gp ncc cap_cmim w=16.3u l=16.3u  $ 0.4 pF Miller, fixed at every bias code
xrz ncc out vss rppd w=1u l=30.9u    $ 8 kOhm nulling, zero near 50 MHz

* FEEDBACK
* Every pair is joined to inn by its own NMOS switch, the only place where no terminal
* swings. rin_fast and rin_slow are low through the settle window, so the loop closes
* through the selected Rf alone and holds the output at its DC level. Each Rf has a
* shift resistor of 4 Rf from its junction to ground, which draws vcm/(4 Rf) through
* Rf and holds the output at 1.25 vcm (0.5 V) with every pair, in the window and out.

* RIN, 1 MHZ LADDER
xri1 in_fast ri1 vss rppd w=1u l=4.59u                                                                 $ 1.25 kOhm unit, Rin 40 units
xri2 ri1 ri2 vss rppd w=1u l=4.59u
xri3 ri2 ri3 vss rppd w=1u l=4.59u
xri4 ri3 ri4 vss rppd w=1u l=4.59u
xri5 ri4 ri5 vss rppd w=1u l=4.59u
xri6 ri5 ri6 vss rppd w=1u l=4.59u
xri7 ri6 ri7 vss rppd w=1u l=4.59u
xri8 ri7 ri8 vss rppd w=1u l=4.59u
xri9 ri8 ri9 vss rppd w=1u l=4.59u
xri10 ri9 ri10 vss rppd w=1u l=4.59u
xri11 ri10 ri11 vss rppd w=1u l=4.59u
xri12 ri11 ri12 vss rppd w=1u l=4.59u
xri13 ri12 ri13 vss rppd w=1u l=4.59u
xri14 ri13 ri14 vss rppd w=1u l=4.59u
xri15 ri14 ri15 vss rppd w=1u l=4.59u
xri16 ri15 ri16 vss rppd w=1u l=4.59u
xri17 ri16 ri17 vss rppd w=1u l=4.59u
xri18 ri17 ri18 vss rppd w=1u l=4.59u
xri19 ri18 ri19 vss rppd w=1u l=4.59u
xri20 ri19 ri20 vss rppd w=1u l=4.59u
xri21 ri20 ri21 vss rppd w=1u l=4.59u
xri22 ri21 ri22 vss rppd w=1u l=4.59u
xri23 ri22 ri23 vss rppd w=1u l=4.59u
xri24 ri23 ri24 vss rppd w=1u l=4.59u
xri25 ri24 ri25 vss rppd w=1u l=4.59u
xri26 ri25 ri26 vss rppd w=1u l=4.59u
xri27 ri26 ri27 vss rppd w=1u l=4.59u
xri28 ri27 ri28 vss rppd w=1u l=4.59u
xri29 ri28 ri29 vss rppd w=1u l=4.59u
xri30 ri29 ri30 vss rppd w=1u l=4.59u
xri31 ri30 ri31 vss rppd w=1u l=4.59u
xri32 ri31 ri32 vss rppd w=1u l=4.59u
xri33 ri32 ri33 vss rppd w=1u l=4.59u
xri34 ri33 ri34 vss rppd w=1u l=4.59u
xri35 ri34 ri35 vss rppd w=1u l=4.59u
xri36 ri35 ri36 vss rppd w=1u l=4.59u
xri37 ri36 ri37 vss rppd w=1u l=4.59u
xri38 ri37 ri38 vss rppd w=1u l=4.59u
xri39 ri38 ri39 vss rppd w=1u l=4.59u
xri40 ri39 jin_fast vss rppd w=1u l=4.59u
xsw_fast jin_fast rin_fast inn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u  $ 0.3 kOhm at tt, 1 kOhm at ss_cold

* RIN, SCALED LADDER
xrs1 in_slow rs1 vss rppd w=1u l=478u  $ 123 kOhm unit, Rin four units
xrs2 rs1 rs2 vss rppd w=1u l=478u
xrs3 rs2 rs3 vss rppd w=1u l=478u
xrs4 rs3 jin_slow vss rppd w=1u l=478u
xsw_slow jin_slow rin_slow inn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

* SCALED PAIR
xcf0 fb jrf0 cap_cmim w=10u l=10u             $ 150 fF
xrf0_1 fb rf0_1 vss rppd w=1u l=478u          $ Rf four Rin units
xrf0_2 rf0_1 rf0_2 vss rppd w=1u l=478u
xrf0_3 rf0_2 rf0_3 vss rppd w=1u l=478u
xrf0_4 rf0_3 jrf0 vss rppd w=1u l=478u
xrsh0_1 jrf0 rsh0_1 vss rppd w=0.5u l=483.7u  $ eight 246 kOhm units, 4 Rf
xrsh0_2 rsh0_1 rsh0_2 vss rppd w=0.5u l=483.7u
xrsh0_3 rsh0_2 rsh0_3 vss rppd w=0.5u l=483.7u
xrsh0_4 rsh0_3 rsh0_4 vss rppd w=0.5u l=483.7u
xrsh0_5 rsh0_4 rsh0_5 vss rppd w=0.5u l=483.7u
xrsh0_6 rsh0_5 rsh0_6 vss rppd w=0.5u l=483.7u
xrsh0_7 rsh0_6 rsh0_7 vss rppd w=0.5u l=483.7u
xrsh0_8 rsh0_7 vss vss rppd w=0.5u l=483.7u
xsw_rf0 jrf0 rf_sel0 inn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

* 1 MHZ PAIR
xcf1 fb jrf1 cap_cmim w=14.1u l=14.1u         $ 300 fF
xrf1_1 fb rf1_1 vss rppd w=1u l=4.59u         $ Rf 40 units
xrf1_2 rf1_1 rf1_2 vss rppd w=1u l=4.59u
xrf1_3 rf1_2 rf1_3 vss rppd w=1u l=4.59u
xrf1_4 rf1_3 rf1_4 vss rppd w=1u l=4.59u
xrf1_5 rf1_4 rf1_5 vss rppd w=1u l=4.59u
xrf1_6 rf1_5 rf1_6 vss rppd w=1u l=4.59u
xrf1_7 rf1_6 rf1_7 vss rppd w=1u l=4.59u
xrf1_8 rf1_7 rf1_8 vss rppd w=1u l=4.59u
xrf1_9 rf1_8 rf1_9 vss rppd w=1u l=4.59u
xrf1_10 rf1_9 rf1_10 vss rppd w=1u l=4.59u
xrf1_11 rf1_10 rf1_11 vss rppd w=1u l=4.59u
xrf1_12 rf1_11 rf1_12 vss rppd w=1u l=4.59u
xrf1_13 rf1_12 rf1_13 vss rppd w=1u l=4.59u
xrf1_14 rf1_13 rf1_14 vss rppd w=1u l=4.59u
xrf1_15 rf1_14 rf1_15 vss rppd w=1u l=4.59u
xrf1_16 rf1_15 rf1_16 vss rppd w=1u l=4.59u
xrf1_17 rf1_16 rf1_17 vss rppd w=1u l=4.59u
xrf1_18 rf1_17 rf1_18 vss rppd w=1u l=4.59u
xrf1_19 rf1_18 rf1_19 vss rppd w=1u l=4.59u
xrf1_20 rf1_19 rf1_20 vss rppd w=1u l=4.59u
xrf1_21 rf1_20 rf1_21 vss rppd w=1u l=4.59u
xrf1_22 rf1_21 rf1_22 vss rppd w=1u l=4.59u
xrf1_23 rf1_22 rf1_23 vss rppd w=1u l=4.59u
xrf1_24 rf1_23 rf1_24 vss rppd w=1u l=4.59u
xrf1_25 rf1_24 rf1_25 vss rppd w=1u l=4.59u
xrf1_26 rf1_25 rf1_26 vss rppd w=1u l=4.59u
xrf1_27 rf1_26 rf1_27 vss rppd w=1u l=4.59u
xrf1_28 rf1_27 rf1_28 vss rppd w=1u l=4.59u
xrf1_29 rf1_28 rf1_29 vss rppd w=1u l=4.59u
xrf1_30 rf1_29 rf1_30 vss rppd w=1u l=4.59u
xrf1_31 rf1_30 rf1_31 vss rppd w=1u l=4.59u
xrf1_32 rf1_31 rf1_32 vss rppd w=1u l=4.59u
xrf1_33 rf1_32 rf1_33 vss rppd w=1u l=4.59u
xrf1_34 rf1_33 rf1_34 vss rppd w=1u l=4.59u
xrf1_35 rf1_34 rf1_35 vss rppd w=1u l=4.59u
xrf1_36 rf1_35 rf1_36 vss rppd w=1u l=4.59u
xrf1_37 rf1_36 rf1_37 vss rppd w=1u l=4.59u
xrf1_38 rf1_37 rf1_38 vss rppd w=1u l=4.59u
xrf1_39 rf1_38 rf1_39 vss rppd w=1u l=4.59u
xrf1_40 rf1_39 jrf1 vss rppd w=1u l=4.59u
xrsh1_1 jrf1 rsh1_1 vss rppd w=0.5u l=98.13u  $ four units of 50.0 kOhm, 4 Rf
xrsh1_2 rsh1_1 rsh1_2 vss rppd w=0.5u l=98.13u
xrsh1_3 rsh1_2 rsh1_3 vss rppd w=0.5u l=98.13u
xrsh1_4 rsh1_3 vss vss rppd w=0.5u l=98.13u
xsw_rf1 jrf1 rf_sel1 inn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

* 2 MHZ PAIR
xcf2 fb jrf2 cap_cmim w=12.9u l=12.9u          $ 250 fF
xrf2_1 fb rf2_1 vss rppd w=1u l=4.59u          $ Rf 41 units
xrf2_2 rf2_1 rf2_2 vss rppd w=1u l=4.59u
xrf2_3 rf2_2 rf2_3 vss rppd w=1u l=4.59u
xrf2_4 rf2_3 rf2_4 vss rppd w=1u l=4.59u
xrf2_5 rf2_4 rf2_5 vss rppd w=1u l=4.59u
xrf2_6 rf2_5 rf2_6 vss rppd w=1u l=4.59u
xrf2_7 rf2_6 rf2_7 vss rppd w=1u l=4.59u
xrf2_8 rf2_7 rf2_8 vss rppd w=1u l=4.59u
xrf2_9 rf2_8 rf2_9 vss rppd w=1u l=4.59u
xrf2_10 rf2_9 rf2_10 vss rppd w=1u l=4.59u
xrf2_11 rf2_10 rf2_11 vss rppd w=1u l=4.59u
xrf2_12 rf2_11 rf2_12 vss rppd w=1u l=4.59u
xrf2_13 rf2_12 rf2_13 vss rppd w=1u l=4.59u
xrf2_14 rf2_13 rf2_14 vss rppd w=1u l=4.59u
xrf2_15 rf2_14 rf2_15 vss rppd w=1u l=4.59u
xrf2_16 rf2_15 rf2_16 vss rppd w=1u l=4.59u
xrf2_17 rf2_16 rf2_17 vss rppd w=1u l=4.59u
xrf2_18 rf2_17 rf2_18 vss rppd w=1u l=4.59u
xrf2_19 rf2_18 rf2_19 vss rppd w=1u l=4.59u
xrf2_20 rf2_19 rf2_20 vss rppd w=1u l=4.59u
xrf2_21 rf2_20 rf2_21 vss rppd w=1u l=4.59u
xrf2_22 rf2_21 rf2_22 vss rppd w=1u l=4.59u
xrf2_23 rf2_22 rf2_23 vss rppd w=1u l=4.59u
xrf2_24 rf2_23 rf2_24 vss rppd w=1u l=4.59u
xrf2_25 rf2_24 rf2_25 vss rppd w=1u l=4.59u
xrf2_26 rf2_25 rf2_26 vss rppd w=1u l=4.59u
xrf2_27 rf2_26 rf2_27 vss rppd w=1u l=4.59u
xrf2_28 rf2_27 rf2_28 vss rppd w=1u l=4.59u
xrf2_29 rf2_28 rf2_29 vss rppd w=1u l=4.59u
xrf2_30 rf2_29 rf2_30 vss rppd w=1u l=4.59u
xrf2_31 rf2_30 rf2_31 vss rppd w=1u l=4.59u
xrf2_32 rf2_31 rf2_32 vss rppd w=1u l=4.59u
xrf2_33 rf2_32 rf2_33 vss rppd w=1u l=4.59u
xrf2_34 rf2_33 rf2_34 vss rppd w=1u l=4.59u
xrf2_35 rf2_34 rf2_35 vss rppd w=1u l=4.59u
xrf2_36 rf2_35 rf2_36 vss rppd w=1u l=4.59u
xrf2_37 rf2_36 rf2_37 vss rppd w=1u l=4.59u
xrf2_38 rf2_37 rf2_38 vss rppd w=1u l=4.59u
xrf2_39 rf2_38 rf2_39 vss rppd w=1u l=4.59u
xrf2_40 rf2_39 rf2_40 vss rppd w=1u l=4.59u
xrf2_41 rf2_40 jrf2 vss rppd w=1u l=4.59u
xrsh2_1 jrf2 rsh2_1 vss rppd w=0.5u l=100.58u  $ four units of 51.2 kOhm, 4 Rf
xrsh2_2 rsh2_1 rsh2_2 vss rppd w=0.5u l=100.58u
xrsh2_3 rsh2_2 rsh2_3 vss rppd w=0.5u l=100.58u
xrsh2_4 rsh2_3 vss vss rppd w=0.5u l=100.58u
xsw_rf2 jrf2 rf_sel2 inn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

* 5 MHZ PAIR
xcf3 fb jrf3 cap_cmim w=10u l=10u              $ 150 fF
xrf3_1 fb rf3_1 vss rppd w=1u l=4.59u          $ Rf 47 units
xrf3_2 rf3_1 rf3_2 vss rppd w=1u l=4.59u
xrf3_3 rf3_2 rf3_3 vss rppd w=1u l=4.59u
xrf3_4 rf3_3 rf3_4 vss rppd w=1u l=4.59u
xrf3_5 rf3_4 rf3_5 vss rppd w=1u l=4.59u
xrf3_6 rf3_5 rf3_6 vss rppd w=1u l=4.59u
xrf3_7 rf3_6 rf3_7 vss rppd w=1u l=4.59u
xrf3_8 rf3_7 rf3_8 vss rppd w=1u l=4.59u
xrf3_9 rf3_8 rf3_9 vss rppd w=1u l=4.59u
xrf3_10 rf3_9 rf3_10 vss rppd w=1u l=4.59u
xrf3_11 rf3_10 rf3_11 vss rppd w=1u l=4.59u
xrf3_12 rf3_11 rf3_12 vss rppd w=1u l=4.59u
xrf3_13 rf3_12 rf3_13 vss rppd w=1u l=4.59u
xrf3_14 rf3_13 rf3_14 vss rppd w=1u l=4.59u
xrf3_15 rf3_14 rf3_15 vss rppd w=1u l=4.59u
xrf3_16 rf3_15 rf3_16 vss rppd w=1u l=4.59u
xrf3_17 rf3_16 rf3_17 vss rppd w=1u l=4.59u
xrf3_18 rf3_17 rf3_18 vss rppd w=1u l=4.59u
xrf3_19 rf3_18 rf3_19 vss rppd w=1u l=4.59u
xrf3_20 rf3_19 rf3_20 vss rppd w=1u l=4.59u
xrf3_21 rf3_20 rf3_21 vss rppd w=1u l=4.59u
xrf3_22 rf3_21 rf3_22 vss rppd w=1u l=4.59u
xrf3_23 rf3_22 rf3_23 vss rppd w=1u l=4.59u
xrf3_24 rf3_23 rf3_24 vss rppd w=1u l=4.59u
xrf3_25 rf3_24 rf3_25 vss rppd w=1u l=4.59u
xrf3_26 rf3_25 rf3_26 vss rppd w=1u l=4.59u
xrf3_27 rf3_26 rf3_27 vss rppd w=1u l=4.59u
xrf3_28 rf3_27 rf3_28 vss rppd w=1u l=4.59u
xrf3_29 rf3_28 rf3_29 vss rppd w=1u l=4.59u
xrf3_30 rf3_29 rf3_30 vss rppd w=1u l=4.59u
xrf3_31 rf3_30 rf3_31 vss rppd w=1u l=4.59u
xrf3_32 rf3_31 rf3_32 vss rppd w=1u l=4.59u
xrf3_33 rf3_32 rf3_33 vss rppd w=1u l=4.59u
xrf3_34 rf3_33 rf3_34 vss rppd w=1u l=4.59u
xrf3_35 rf3_34 rf3_35 vss rppd w=1u l=4.59u
xrf3_36 rf3_35 rf3_36 vss rppd w=1u l=4.59u
xrf3_37 rf3_36 rf3_37 vss rppd w=1u l=4.59u
xrf3_38 rf3_37 rf3_38 vss rppd w=1u l=4.59u
xrf3_39 rf3_38 rf3_39 vss rppd w=1u l=4.59u
xrf3_40 rf3_39 rf3_40 vss rppd w=1u l=4.59u
xrf3_41 rf3_40 rf3_41 vss rppd w=1u l=4.59u
xrf3_42 rf3_41 rf3_42 vss rppd w=1u l=4.59u
xrf3_43 rf3_42 rf3_43 vss rppd w=1u l=4.59u
xrf3_44 rf3_43 rf3_44 vss rppd w=1u l=4.59u
xrf3_45 rf3_44 rf3_45 vss rppd w=1u l=4.59u
xrf3_46 rf3_45 rf3_46 vss rppd w=1u l=4.59u
xrf3_47 rf3_46 jrf3 vss rppd w=1u l=4.59u
xrsh3_1 jrf3 rsh3_1 vss rppd w=0.5u l=115.34u  $ four units of 58.7 kOhm, 4 Rf
xrsh3_2 rsh3_1 rsh3_2 vss rppd w=0.5u l=115.34u
xrsh3_3 rsh3_2 rsh3_3 vss rppd w=0.5u l=115.34u
xrsh3_4 rsh3_3 vss vss rppd w=0.5u l=115.34u
xsw_rf3 jrf3 rf_sel3 inn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

* 10 MHZ PAIR
xcf4 fb jrf4 cap_cmim w=7.3u l=7.3u            $ 80 fF
xrf4_1 fb rf4_1 vss rppd w=1u l=4.59u          $ Rf 64 units
xrf4_2 rf4_1 rf4_2 vss rppd w=1u l=4.59u
xrf4_3 rf4_2 rf4_3 vss rppd w=1u l=4.59u
xrf4_4 rf4_3 rf4_4 vss rppd w=1u l=4.59u
xrf4_5 rf4_4 rf4_5 vss rppd w=1u l=4.59u
xrf4_6 rf4_5 rf4_6 vss rppd w=1u l=4.59u
xrf4_7 rf4_6 rf4_7 vss rppd w=1u l=4.59u
xrf4_8 rf4_7 rf4_8 vss rppd w=1u l=4.59u
xrf4_9 rf4_8 rf4_9 vss rppd w=1u l=4.59u
xrf4_10 rf4_9 rf4_10 vss rppd w=1u l=4.59u
xrf4_11 rf4_10 rf4_11 vss rppd w=1u l=4.59u
xrf4_12 rf4_11 rf4_12 vss rppd w=1u l=4.59u
xrf4_13 rf4_12 rf4_13 vss rppd w=1u l=4.59u
xrf4_14 rf4_13 rf4_14 vss rppd w=1u l=4.59u
xrf4_15 rf4_14 rf4_15 vss rppd w=1u l=4.59u
xrf4_16 rf4_15 rf4_16 vss rppd w=1u l=4.59u
xrf4_17 rf4_16 rf4_17 vss rppd w=1u l=4.59u
xrf4_18 rf4_17 rf4_18 vss rppd w=1u l=4.59u
xrf4_19 rf4_18 rf4_19 vss rppd w=1u l=4.59u
xrf4_20 rf4_19 rf4_20 vss rppd w=1u l=4.59u
xrf4_21 rf4_20 rf4_21 vss rppd w=1u l=4.59u
xrf4_22 rf4_21 rf4_22 vss rppd w=1u l=4.59u
xrf4_23 rf4_22 rf4_23 vss rppd w=1u l=4.59u
xrf4_24 rf4_23 rf4_24 vss rppd w=1u l=4.59u
xrf4_25 rf4_24 rf4_25 vss rppd w=1u l=4.59u
xrf4_26 rf4_25 rf4_26 vss rppd w=1u l=4.59u
xrf4_27 rf4_26 rf4_27 vss rppd w=1u l=4.59u
xrf4_28 rf4_27 rf4_28 vss rppd w=1u l=4.59u
xrf4_29 rf4_28 rf4_29 vss rppd w=1u l=4.59u
xrf4_30 rf4_29 rf4_30 vss rppd w=1u l=4.59u
xrf4_31 rf4_30 rf4_31 vss rppd w=1u l=4.59u
xrf4_32 rf4_31 rf4_32 vss rppd w=1u l=4.59u
xrf4_33 rf4_32 rf4_33 vss rppd w=1u l=4.59u
xrf4_34 rf4_33 rf4_34 vss rppd w=1u l=4.59u
xrf4_35 rf4_34 rf4_35 vss rppd w=1u l=4.59u
xrf4_36 rf4_35 rf4_36 vss rppd w=1u l=4.59u
xrf4_37 rf4_36 rf4_37 vss rppd w=1u l=4.59u
xrf4_38 rf4_37 rf4_38 vss rppd w=1u l=4.59u
xrf4_39 rf4_38 rf4_39 vss rppd w=1u l=4.59u
xrf4_40 rf4_39 rf4_40 vss rppd w=1u l=4.59u
xrf4_41 rf4_40 rf4_41 vss rppd w=1u l=4.59u
xrf4_42 rf4_41 rf4_42 vss rppd w=1u l=4.59u
xrf4_43 rf4_42 rf4_43 vss rppd w=1u l=4.59u
xrf4_44 rf4_43 rf4_44 vss rppd w=1u l=4.59u
xrf4_45 rf4_44 rf4_45 vss rppd w=1u l=4.59u
xrf4_46 rf4_45 rf4_46 vss rppd w=1u l=4.59u
xrf4_47 rf4_46 rf4_47 vss rppd w=1u l=4.59u
xrf4_48 rf4_47 rf4_48 vss rppd w=1u l=4.59u
xrf4_49 rf4_48 rf4_49 vss rppd w=1u l=4.59u
xrf4_50 rf4_49 rf4_50 vss rppd w=1u l=4.59u
xrf4_51 rf4_50 rf4_51 vss rppd w=1u l=4.59u
xrf4_52 rf4_51 rf4_52 vss rppd w=1u l=4.59u
xrf4_53 rf4_52 rf4_53 vss rppd w=1u l=4.59u
xrf4_54 rf4_53 rf4_54 vss rppd w=1u l=4.59u
xrf4_55 rf4_54 rf4_55 vss rppd w=1u l=4.59u
xrf4_56 rf4_55 rf4_56 vss rppd w=1u l=4.59u
xrf4_57 rf4_56 rf4_57 vss rppd w=1u l=4.59u
xrf4_58 rf4_57 rf4_58 vss rppd w=1u l=4.59u
xrf4_59 rf4_58 rf4_59 vss rppd w=1u l=4.59u
xrf4_60 rf4_59 rf4_60 vss rppd w=1u l=4.59u
xrf4_61 rf4_60 rf4_61 vss rppd w=1u l=4.59u
xrf4_62 rf4_61 rf4_62 vss rppd w=1u l=4.59u
xrf4_63 rf4_62 rf4_63 vss rppd w=1u l=4.59u
xrf4_64 rf4_63 jrf4 vss rppd w=1u l=4.59u
xrsh4_1 jrf4 rsh4_1 vss rppd w=0.5u l=157.17u  $ four units of 79.9 kOhm, 4 Rf
xrsh4_2 rsh4_1 rsh4_2 vss rppd w=0.5u l=157.17u
xrsh4_3 rsh4_2 rsh4_3 vss rppd w=0.5u l=157.17u
xrsh4_4 rsh4_3 vss vss rppd w=0.5u l=157.17u
xsw_rf4 jrf4 rf_sel4 inn vss sg13_lv_nmos w=6u l=0.13u ng=2 ad=1.02p as=2.04p pd=6.68u ps=13.4u

* PIN
xro out pin vss rppd w=2u l=7.4u  $ 1 kOhm series

* WIRE LOADS
xcw1 inn vss cparasitic c=10f
xcw2 gp vss cparasitic c=5f
xcw3 out vss cparasitic c=10f
xcw4 foldl vss cparasitic c=10f
xcw5 foldr vss cparasitic c=10f

.ends output_amp
