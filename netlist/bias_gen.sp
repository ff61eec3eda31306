.subckt bias_gen ibias_i ibias_q vcm vdd vref vss

* BETA MULTIPLIER
* The core runs in weak inversion, so its current is about n Vt ln(4) / R and the
* amplifiers see a constant gm over corners rather than a constant current.
xmp1 nbias pbias vdd vdd sg13_lv_pmos w=16u l=4u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u       $ 0.45 V Vsg keeps MN2 saturated at 1.08 V, long for equal lambda
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=16u l=4u ng=4 ad=2.72p as=4.08p pd=17.36u ps=26.04u       $ mirror diode, same as MP1
xmn1c nbias vcasc nd1 vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u      $ cascode, holds MN1 drain at the MN2 drain
xmn1 nd1 nbias vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u         $ unit, weak inversion at 5 uA
xmn2c pbias vcasc nd2 vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u      $ cascode, removes the supply from MN2
xmn2a nd2 nbias nsrc vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u       $ four units, K = 4
xmn2b nd2 nbias nsrc vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xmn2c2 nd2 nbias nsrc vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xmn2d nd2 nbias nsrc vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xrs nsrc vss vss rppd w=1u l=56u                                                               $ 14.7 kOhm sets 5 uA at tt

* CASCODE BIAS
xmp3 vcasc pbias vdd vdd sg13_lv_pmos w=4u l=4u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u       $ quarter of MP2, about 1.2 uA
xmcb vcasc vcasc vss vss sg13_lv_nmos w=1u l=20u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u      $ 0.55 to 0.66 V, leaves 0.2 V on the mirror units

* START-UP
* MS1 lifts kick while the core is off, and MS3 then pulls pbias into nbias. Once
* nbias rises, MS2 pulls kick low and MS3 turns off with its Vgs negative.
xms1 kick vss vdd vdd sg13_lv_pmos w=0.15u l=20u ng=1 ad=0.05p as=0.05p pd=0.98u ps=0.98u     $ weak pull-up, 0.29 uA at tt and 0.35 uA at ff_hot after start
xms2 kick nbias vss vss sg13_lv_nmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u       $ beats MS1 once nbias is up
xms3 pbias kick nbias vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u    $ injection path

* OUTPUT MIRRORS
xmoic ibias_i vcasc ndi vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u    $ cascode, 0.2 % per 100 mV at the output
xmoi ndi nbias vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u         $ 1:1 with MN1
xmoqc ibias_q vcasc ndq vss sg13_lv_nmos w=8u l=2u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u
xmoq ndq nbias vss vss sg13_lv_nmos w=8u l=4u ng=2 ad=1.36p as=2.72p pd=8.68u ps=17.36u

* VCM DIVIDER
xrt1 vref vt1 vss rppd w=0.5u l=98u                                                            $ 50 kOhm unit, four a leg
xrt2 vt1 vt2 vss rppd w=0.5u l=98u
xrt3 vt2 vt3 vss rppd w=0.5u l=98u
xrt4 vt3 vcm vss rppd w=0.5u l=98u
xrb1 vcm vb1 vss rppd w=0.5u l=98u
xrb2 vb1 vb2 vss rppd w=0.5u l=98u
xrb3 vb2 vb3 vss rppd w=0.5u l=98u
xrb4 vb3 vss vss rppd w=0.5u l=98u
xcd vcm vss cap_cmim w=30u l=30u                                                               $ 1.35 pF, 0.13 us with the 100 kOhm source

* WIRE LOADS
xcw1 nbias vss cparasitic c=10f
xcw2 vcasc vss cparasitic c=10f
xcw3 vcm vss cparasitic c=10f

.ends bias_gen
