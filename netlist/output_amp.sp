.subckt output_amp in vcm ibias settle out fb pin vdd vss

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
xmute inn settle fb vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=0.68p as=1.36p pd=4.68u ps=9.36u  $ 0.3 to 1.6 kOhm against Rf, 0.6 to 3 % of the signal left at the output

* COMPENSATION
xcc gp ncc cap_cmim w=23.1u l=23.1u                                                        $ 0.8 pF Miller, loop gain 7 at 2 MHz
xrz ncc out vss rppd w=1u l=32u                                                            $ 8.4 kOhm nulling, zero near 25 MHz

* FEEDBACK
xri1 in ri1 vss rppd w=1u l=47.8u                                                          $ 12.5 kOhm unit, Rin four units
xri2 ri1 ri2 vss rppd w=1u l=47.8u
xri3 ri2 ri3 vss rppd w=1u l=47.8u
xri4 ri3 inn vss rppd w=1u l=47.8u
xrf1 inn rf1 vss rppd w=1u l=47.8u                                                         $ Rf four units, Rf/Rin = 1
xrf2 rf1 rf2 vss rppd w=1u l=47.8u
xrf3 rf2 rf3 vss rppd w=1u l=47.8u
xrf4 rf3 fb vss rppd w=1u l=47.8u
xcf inn fb cap_cmim w=10u l=10u                                                            $ 0.15 pF cancels Rf with the input capacitance

* PIN
xro out pin vss rppd w=2u l=7.4u                                                           $ 1 kOhm series

* WIRE LOADS
xcw1 inn vss cparasitic c=5f
xcw2 gp vss cparasitic c=5f
xcw3 out vss cparasitic c=10f

.ends output_amp
