.subckt output_amp in_fast in_slow vcm ibias settle settle_boost rin_fast rin_slow
+ rf_sel0 rf_sel1 rf_sel2 rf_sel3 rf_sel4 bias_seg0 bias_seg1 bias_seg2 out fb pin vdd vss

* BIAS
xpb ibias ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u  $ 5 uA diode, unit of the tail
xpr rep ibias vdd vdd sg13_lv_pmos w=8u l=0.5u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u   $ 5 uA to the replica
xrc rep nrep vss rppd w=0.5u l=107u                                                         $ 55 kOhm lifts the cascode gate 0.27 V
xnr nrep nrep vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u  $ 1/16 replica of the output NMOS

* INPUT PAIR
xpt tail ibias vdd vdd sg13_lv_pmos w=32u l=0.5u ng=4 ad=10.9p as=10.9p pd=64.7u ps=64.7u  $ 20 uA tail, four diode units
xpi foldl inn tail tail sg13_lv_pmos w=20u l=0.5u ng=4 ad=6.8p as=6.8p pd=40.7u ps=40.7u   $ long channel for low Vth and matching
xpv foldr vcm tail tail sg13_lv_pmos w=20u l=0.5u ng=4 ad=6.8p as=6.8p pd=40.7u ps=40.7u

* FOLDED CASCODE
xns1 foldl nrep vss vss sg13_lv_nmos w=7.5u l=0.5u ng=3 ad=2.55p as=2.55p pd=15.7u ps=15.7u  $ 15 uA sink, three replica units
xns2 foldr nrep vss vss sg13_lv_nmos w=7.5u l=0.5u ng=3 ad=2.55p as=2.55p pd=15.7u ps=15.7u
xnc1 mir rep foldl vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u    $ 5 uA cascode
xnc2 gp rep foldr vss sg13_lv_nmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
xpm1 mir mir vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u     $ 1/16 of the output PMOS, so gp rests at its gate voltage
xpm2 gp mir vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CLASS-AB OUTPUT
xpo out gp vdd vdd sg13_lv_pmos w=32u l=0.2u ng=16 ad=10.9p as=10.9p pd=64.7u ps=64.7u    $ 80 uA, 16 mirror units
xno out gn vss vss sg13_lv_nmos w=40u l=0.5u ng=16 ad=13.6p as=13.6p pd=80.7u ps=80.7u    $ 80 uA, 16 replica units, long for low DIBL
xcab gp gn cap_cmim w=63.2u l=63.2u                                                        $ 6 pF, 18 times the NMOS gate load, so 0.95 of gp reaches gn
xrab nrep gn vss rhigh w=0.5u l=179.2u                                                     $ 580 kOhm at tt, 46 kHz corner with Cab

* SETTLE SWITCHES
* On through reset and for 1 us after it. The closed loop moves gp against gn, so Cab
* settles with 2 R Cab: about 8 us at tt through rhigh alone, 0.22 to 0.39 us with xss on.
* xmute shorts Rf at the same time, so the output rests at vcm and gp carries no 1 MHz
* swing. Without it, Cab kept the swing's instantaneous value when xss opened, 4 to
* 6 mV from its running voltage, and drifted back for tens of us.
xss gn settle nsettle vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ 0.6 to 2.9 kOhm on, a few fF and pA on gn when off
xrs nsettle nrep vss rppd w=0.5u l=19.2u                                                   $ 10 kOhm, since the replica node adds about 15 kOhm

* COMPENSATION
xcc gp ncc cap_cmim w=23.1u l=23.1u                                                        $ 0.8 pF Miller, loop gain 7 at 2 MHz
xrz ncc out vss rppd w=1u l=32u                                                            $ 8.4 kOhm nulling, zero near 25 MHz

* FEEDBACK
xri1 in_fast ri1 vss rppd w=1u l=47.8u                                                     $ 12.5 kOhm unit, Rin four units
xri2 ri1 ri2 vss rppd w=1u l=47.8u
xri3 ri2 ri3 vss rppd w=1u l=47.8u
xri4 ri3 jin_fast vss rppd w=1u l=47.8u
xsin_fast jin_fast rin_fast inn vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u
xrs1 in_slow rs1 vss rppd w=1u l=478u
xrs2 rs1 rs2 vss rppd w=1u l=478u
xrs3 rs2 rs3 vss rppd w=1u l=478u
xrs4 rs3 jin_slow vss rppd w=1u l=478u
xsin_slow jin_slow rin_slow inn vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u
xrfs1 fb rfs1 vss rppd w=1u l=478u
xrfs2 rfs1 rfs2 vss rppd w=1u l=478u
xrfs3 rfs2 rfs3 vss rppd w=1u l=478u
xrfs4 rfs3 jrf0 vss rppd w=1u l=478u
xcfs fb jrf0 cap_cmim w=10u l=10u
xsrf0 jrf0 rf_sel0 inn vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u
xrf1 fb rf1 vss rppd w=1u l=47.8u
xrf2 rf1 rf2 vss rppd w=1u l=47.8u
xrf3 rf2 rf3 vss rppd w=1u l=47.8u
xrf4 rf3 jrf1 vss rppd w=1u l=47.8u
xcf fb jrf1 cap_cmim w=10u l=10u
xsrf1 jrf1 rf_sel1 inn vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u
xrf21 fb rf21 vss rppd w=1u l=47.8u
xrf22 rf21 rf22 vss rppd w=1u l=47.8u
xrf23 rf22 rf23 vss rppd w=1u l=47.8u
xrf24 rf23 jrf2 vss rppd w=1u l=47.8u
xsrf2 jrf2 rf_sel2 inn vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u
xrf51 fb rf51 vss rppd w=1u l=47.8u
xrf52 rf51 rf52 vss rppd w=1u l=47.8u
xrf53 rf52 rf53 vss rppd w=1u l=47.8u
xrf54 rf53 rf54 vss rppd w=1u l=47.8u
xrf55 rf54 jrf3 vss rppd w=1u l=47.8u
xsrf3 jrf3 rf_sel3 inn vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u
xrf101 fb rf101 vss rppd w=1u l=47.8u
xrf102 rf101 rf102 vss rppd w=1u l=47.8u
xrf103 rf102 rf103 vss rppd w=1u l=47.8u
xrf104 rf103 rf104 vss rppd w=1u l=47.8u
xrf105 rf104 rf105 vss rppd w=1u l=47.8u
xrf106 rf105 jrf4 vss rppd w=1u l=47.8u
xsrf4 jrf4 rf_sel4 inn vss sg13_lv_nmos w=10u l=0.13u ng=4 ad=1.7p as=1.7p pd=11.7u ps=11.7u

* PIN
xro out pin vss rppd w=2u l=7.4u                                                           $ 1 kOhm series

* WIRE LOADS
xcw1 inn vss cparasitic c=5f
xcw2 gp vss cparasitic c=5f
xcw3 out vss cparasitic c=10f

.ends output_amp
