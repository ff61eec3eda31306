.subckt square_drivers clk rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 clkb
+ tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 vdd vref vss

* CLOCK BUFFER
* clkb also clocks the counter, so the counter and the retiming flops share one net.
xclkbuf clkb clk vdd vss sg13g2_buf_4  $ 22 clock pins and the spine
xcwclk clkb vss cparasitic c=40f

* TAPS
* Every string has its own output leg (NMOS 1.4u, PMOS 7.4u at 0.8 V drive), about 0.5k
* each way or 0.24% of the string. Every predriver drives eleven legs, so taps with fewer
* strings carry dummy legs whose node is loaded like a string's near end, which keeps the
* gate edge and the tap delay the same for every weight.
* The output PMOS only turns on once its gate is below about 0.33 V, so the predriver
* pull-up is kept narrow to delay the falling tap by the same amount.

* I0 FROM PHASE 13, W3
xff_i0 retimed_i0 clkb phase13 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i0 gate_i0 retimed_i0 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_i0 gate_i0 retimed_i0 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i0 tap_i0 gate_i0 vss vss sg13_lv_nmos w=5.6u l=0.13u ng=4 ad=1.904p as=1.904p pd=13.92u ps=13.92u  $ 4 strings
xmp_i0 tap_i0 gate_i0 vref vref sg13_lv_pmos w=29.6u l=0.13u ng=4 ad=10.06p as=10.06p pd=61.92u ps=61.92u  $ 4 strings
xdn_i0 dummy_i0 gate_i0 vss vss sg13_lv_nmos w=9.8u l=0.13u ng=7 ad=3.332p as=3.332p pd=24.36u ps=24.36u  $ 7 dummy legs
xdp_i0 dummy_i0 gate_i0 vref vref sg13_lv_pmos w=51.8u l=0.13u ng=7 ad=17.61p as=17.61p pd=108.4u ps=108.4u  $ 7 dummy legs
xcd_i0 dummy_i0 vss cap_cmim w=6.11u l=6.11u  $ 8 fF a dummy leg
xcwr_i0 retimed_i0 vss cparasitic c=2f
xcwg_i0 gate_i0 vss cparasitic c=5f
xcwt_i0 tap_i0 vss cparasitic c=4f

* I1 FROM PHASE 14, W2
xff_i1 retimed_i1 clkb phase14 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i1 gate_i1 retimed_i1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_i1 gate_i1 retimed_i1 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i1 tap_i1 gate_i1 vss vss sg13_lv_nmos w=11.2u l=0.13u ng=8 ad=3.808p as=3.808p pd=27.84u ps=27.84u  $ 8 strings
xmp_i1 tap_i1 gate_i1 vref vref sg13_lv_pmos w=59.2u l=0.13u ng=8 ad=20.13p as=20.13p pd=123.8u ps=123.8u  $ 8 strings
xdn_i1 dummy_i1 gate_i1 vss vss sg13_lv_nmos w=4.2u l=0.13u ng=3 ad=1.428p as=1.428p pd=10.44u ps=10.44u  $ 3 dummy legs
xdp_i1 dummy_i1 gate_i1 vref vref sg13_lv_pmos w=22.2u l=0.13u ng=3 ad=7.548p as=7.548p pd=46.44u ps=46.44u  $ 3 dummy legs
xcd_i1 dummy_i1 vss cap_cmim w=4.00u l=4.00u  $ 8 fF a dummy leg
xcwr_i1 retimed_i1 vss cparasitic c=2f
xcwg_i1 gate_i1 vss cparasitic c=5f
xcwt_i1 tap_i1 vss cparasitic c=8f

* I2 FROM PHASE 15, W1
xff_i2 retimed_i2 clkb phase15 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i2 gate_i2 retimed_i2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_i2 gate_i2 retimed_i2 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i2 tap_i2 gate_i2 vss vss sg13_lv_nmos w=14u l=0.13u ng=10 ad=4.76p as=4.76p pd=34.8u ps=34.8u  $ 10 strings
xmp_i2 tap_i2 gate_i2 vref vref sg13_lv_pmos w=74u l=0.13u ng=10 ad=25.16p as=25.16p pd=154.8u ps=154.8u  $ 10 strings
xdn_i2 dummy_i2 gate_i2 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  $ 1 dummy legs
xdp_i2 dummy_i2 gate_i2 vref vref sg13_lv_pmos w=7.4u l=0.13u ng=1 ad=2.516p as=2.516p pd=15.48u ps=15.48u  $ 1 dummy legs
xcd_i2 dummy_i2 vss cap_cmim w=2.31u l=2.31u  $ 8 fF a dummy leg
xcwr_i2 retimed_i2 vss cparasitic c=2f
xcwg_i2 gate_i2 vss cparasitic c=5f
xcwt_i2 tap_i2 vss cparasitic c=10f

* I3 FROM PHASE 0, W0
xff_i3 retimed_i3 clkb phase0 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i3 gate_i3 retimed_i3 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_i3 gate_i3 retimed_i3 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i3 tap_i3 gate_i3 vss vss sg13_lv_nmos w=15.4u l=0.13u ng=11 ad=5.236p as=5.236p pd=38.28u ps=38.28u  $ 11 strings
xmp_i3 tap_i3 gate_i3 vref vref sg13_lv_pmos w=81.4u l=0.13u ng=11 ad=27.68p as=27.68p pd=170.3u ps=170.3u  $ 11 strings
xcwr_i3 retimed_i3 vss cparasitic c=2f
xcwg_i3 gate_i3 vss cparasitic c=5f
xcwt_i3 tap_i3 vss cparasitic c=11f

* I4 FROM PHASE 1, W1
xff_i4 retimed_i4 clkb phase1 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i4 gate_i4 retimed_i4 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_i4 gate_i4 retimed_i4 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i4 tap_i4 gate_i4 vss vss sg13_lv_nmos w=14u l=0.13u ng=10 ad=4.76p as=4.76p pd=34.8u ps=34.8u  $ 10 strings
xmp_i4 tap_i4 gate_i4 vref vref sg13_lv_pmos w=74u l=0.13u ng=10 ad=25.16p as=25.16p pd=154.8u ps=154.8u  $ 10 strings
xdn_i4 dummy_i4 gate_i4 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  $ 1 dummy legs
xdp_i4 dummy_i4 gate_i4 vref vref sg13_lv_pmos w=7.4u l=0.13u ng=1 ad=2.516p as=2.516p pd=15.48u ps=15.48u  $ 1 dummy legs
xcd_i4 dummy_i4 vss cap_cmim w=2.31u l=2.31u  $ 8 fF a dummy leg
xcwr_i4 retimed_i4 vss cparasitic c=2f
xcwg_i4 gate_i4 vss cparasitic c=5f
xcwt_i4 tap_i4 vss cparasitic c=10f

* I5 FROM PHASE 2, W2
xff_i5 retimed_i5 clkb phase2 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i5 gate_i5 retimed_i5 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_i5 gate_i5 retimed_i5 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i5 tap_i5 gate_i5 vss vss sg13_lv_nmos w=11.2u l=0.13u ng=8 ad=3.808p as=3.808p pd=27.84u ps=27.84u  $ 8 strings
xmp_i5 tap_i5 gate_i5 vref vref sg13_lv_pmos w=59.2u l=0.13u ng=8 ad=20.13p as=20.13p pd=123.8u ps=123.8u  $ 8 strings
xdn_i5 dummy_i5 gate_i5 vss vss sg13_lv_nmos w=4.2u l=0.13u ng=3 ad=1.428p as=1.428p pd=10.44u ps=10.44u  $ 3 dummy legs
xdp_i5 dummy_i5 gate_i5 vref vref sg13_lv_pmos w=22.2u l=0.13u ng=3 ad=7.548p as=7.548p pd=46.44u ps=46.44u  $ 3 dummy legs
xcd_i5 dummy_i5 vss cap_cmim w=4.00u l=4.00u  $ 8 fF a dummy leg
xcwr_i5 retimed_i5 vss cparasitic c=2f
xcwg_i5 gate_i5 vss cparasitic c=5f
xcwt_i5 tap_i5 vss cparasitic c=8f

* I6 FROM PHASE 3, W3
xff_i6 retimed_i6 clkb phase3 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i6 gate_i6 retimed_i6 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_i6 gate_i6 retimed_i6 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i6 tap_i6 gate_i6 vss vss sg13_lv_nmos w=5.6u l=0.13u ng=4 ad=1.904p as=1.904p pd=13.92u ps=13.92u  $ 4 strings
xmp_i6 tap_i6 gate_i6 vref vref sg13_lv_pmos w=29.6u l=0.13u ng=4 ad=10.06p as=10.06p pd=61.92u ps=61.92u  $ 4 strings
xdn_i6 dummy_i6 gate_i6 vss vss sg13_lv_nmos w=9.8u l=0.13u ng=7 ad=3.332p as=3.332p pd=24.36u ps=24.36u  $ 7 dummy legs
xdp_i6 dummy_i6 gate_i6 vref vref sg13_lv_pmos w=51.8u l=0.13u ng=7 ad=17.61p as=17.61p pd=108.4u ps=108.4u  $ 7 dummy legs
xcd_i6 dummy_i6 vss cap_cmim w=6.11u l=6.11u  $ 8 fF a dummy leg
xcwr_i6 retimed_i6 vss cparasitic c=2f
xcwg_i6 gate_i6 vss cparasitic c=5f
xcwt_i6 tap_i6 vss cparasitic c=4f

* Q0 FROM PHASE 1, W3
xff_q0 retimed_q0 clkb phase1 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q0 gate_q0 retimed_q0 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_q0 gate_q0 retimed_q0 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q0 tap_q0 gate_q0 vss vss sg13_lv_nmos w=5.6u l=0.13u ng=4 ad=1.904p as=1.904p pd=13.92u ps=13.92u  $ 4 strings
xmp_q0 tap_q0 gate_q0 vref vref sg13_lv_pmos w=29.6u l=0.13u ng=4 ad=10.06p as=10.06p pd=61.92u ps=61.92u  $ 4 strings
xdn_q0 dummy_q0 gate_q0 vss vss sg13_lv_nmos w=9.8u l=0.13u ng=7 ad=3.332p as=3.332p pd=24.36u ps=24.36u  $ 7 dummy legs
xdp_q0 dummy_q0 gate_q0 vref vref sg13_lv_pmos w=51.8u l=0.13u ng=7 ad=17.61p as=17.61p pd=108.4u ps=108.4u  $ 7 dummy legs
xcd_q0 dummy_q0 vss cap_cmim w=6.11u l=6.11u  $ 8 fF a dummy leg
xcwr_q0 retimed_q0 vss cparasitic c=2f
xcwg_q0 gate_q0 vss cparasitic c=5f
xcwt_q0 tap_q0 vss cparasitic c=4f

* Q1 FROM PHASE 2, W2
xff_q1 retimed_q1 clkb phase2 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q1 gate_q1 retimed_q1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_q1 gate_q1 retimed_q1 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q1 tap_q1 gate_q1 vss vss sg13_lv_nmos w=11.2u l=0.13u ng=8 ad=3.808p as=3.808p pd=27.84u ps=27.84u  $ 8 strings
xmp_q1 tap_q1 gate_q1 vref vref sg13_lv_pmos w=59.2u l=0.13u ng=8 ad=20.13p as=20.13p pd=123.8u ps=123.8u  $ 8 strings
xdn_q1 dummy_q1 gate_q1 vss vss sg13_lv_nmos w=4.2u l=0.13u ng=3 ad=1.428p as=1.428p pd=10.44u ps=10.44u  $ 3 dummy legs
xdp_q1 dummy_q1 gate_q1 vref vref sg13_lv_pmos w=22.2u l=0.13u ng=3 ad=7.548p as=7.548p pd=46.44u ps=46.44u  $ 3 dummy legs
xcd_q1 dummy_q1 vss cap_cmim w=4.00u l=4.00u  $ 8 fF a dummy leg
xcwr_q1 retimed_q1 vss cparasitic c=2f
xcwg_q1 gate_q1 vss cparasitic c=5f
xcwt_q1 tap_q1 vss cparasitic c=8f

* Q2 FROM PHASE 3, W1
xff_q2 retimed_q2 clkb phase3 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q2 gate_q2 retimed_q2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_q2 gate_q2 retimed_q2 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q2 tap_q2 gate_q2 vss vss sg13_lv_nmos w=14u l=0.13u ng=10 ad=4.76p as=4.76p pd=34.8u ps=34.8u  $ 10 strings
xmp_q2 tap_q2 gate_q2 vref vref sg13_lv_pmos w=74u l=0.13u ng=10 ad=25.16p as=25.16p pd=154.8u ps=154.8u  $ 10 strings
xdn_q2 dummy_q2 gate_q2 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  $ 1 dummy legs
xdp_q2 dummy_q2 gate_q2 vref vref sg13_lv_pmos w=7.4u l=0.13u ng=1 ad=2.516p as=2.516p pd=15.48u ps=15.48u  $ 1 dummy legs
xcd_q2 dummy_q2 vss cap_cmim w=2.31u l=2.31u  $ 8 fF a dummy leg
xcwr_q2 retimed_q2 vss cparasitic c=2f
xcwg_q2 gate_q2 vss cparasitic c=5f
xcwt_q2 tap_q2 vss cparasitic c=10f

* Q3 FROM PHASE 4, W0
xff_q3 retimed_q3 clkb phase4 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q3 gate_q3 retimed_q3 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_q3 gate_q3 retimed_q3 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q3 tap_q3 gate_q3 vss vss sg13_lv_nmos w=15.4u l=0.13u ng=11 ad=5.236p as=5.236p pd=38.28u ps=38.28u  $ 11 strings
xmp_q3 tap_q3 gate_q3 vref vref sg13_lv_pmos w=81.4u l=0.13u ng=11 ad=27.68p as=27.68p pd=170.3u ps=170.3u  $ 11 strings
xcwr_q3 retimed_q3 vss cparasitic c=2f
xcwg_q3 gate_q3 vss cparasitic c=5f
xcwt_q3 tap_q3 vss cparasitic c=11f

* Q4 FROM PHASE 5, W1
xff_q4 retimed_q4 clkb phase5 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q4 gate_q4 retimed_q4 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_q4 gate_q4 retimed_q4 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q4 tap_q4 gate_q4 vss vss sg13_lv_nmos w=14u l=0.13u ng=10 ad=4.76p as=4.76p pd=34.8u ps=34.8u  $ 10 strings
xmp_q4 tap_q4 gate_q4 vref vref sg13_lv_pmos w=74u l=0.13u ng=10 ad=25.16p as=25.16p pd=154.8u ps=154.8u  $ 10 strings
xdn_q4 dummy_q4 gate_q4 vss vss sg13_lv_nmos w=1.4u l=0.13u ng=1 ad=0.476p as=0.476p pd=3.48u ps=3.48u  $ 1 dummy legs
xdp_q4 dummy_q4 gate_q4 vref vref sg13_lv_pmos w=7.4u l=0.13u ng=1 ad=2.516p as=2.516p pd=15.48u ps=15.48u  $ 1 dummy legs
xcd_q4 dummy_q4 vss cap_cmim w=2.31u l=2.31u  $ 8 fF a dummy leg
xcwr_q4 retimed_q4 vss cparasitic c=2f
xcwg_q4 gate_q4 vss cparasitic c=5f
xcwt_q4 tap_q4 vss cparasitic c=10f

* Q5 FROM PHASE 6, W2
xff_q5 retimed_q5 clkb phase6 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q5 gate_q5 retimed_q5 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_q5 gate_q5 retimed_q5 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q5 tap_q5 gate_q5 vss vss sg13_lv_nmos w=11.2u l=0.13u ng=8 ad=3.808p as=3.808p pd=27.84u ps=27.84u  $ 8 strings
xmp_q5 tap_q5 gate_q5 vref vref sg13_lv_pmos w=59.2u l=0.13u ng=8 ad=20.13p as=20.13p pd=123.8u ps=123.8u  $ 8 strings
xdn_q5 dummy_q5 gate_q5 vss vss sg13_lv_nmos w=4.2u l=0.13u ng=3 ad=1.428p as=1.428p pd=10.44u ps=10.44u  $ 3 dummy legs
xdp_q5 dummy_q5 gate_q5 vref vref sg13_lv_pmos w=22.2u l=0.13u ng=3 ad=7.548p as=7.548p pd=46.44u ps=46.44u  $ 3 dummy legs
xcd_q5 dummy_q5 vss cap_cmim w=4.00u l=4.00u  $ 8 fF a dummy leg
xcwr_q5 retimed_q5 vss cparasitic c=2f
xcwg_q5 gate_q5 vss cparasitic c=5f
xcwt_q5 tap_q5 vss cparasitic c=8f

* Q6 FROM PHASE 7, W3
xff_q6 retimed_q6 clkb phase7 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q6 gate_q6 retimed_q6 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ eleven legs, sharp fall
xpp_q6 gate_q6 retimed_q6 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q6 tap_q6 gate_q6 vss vss sg13_lv_nmos w=5.6u l=0.13u ng=4 ad=1.904p as=1.904p pd=13.92u ps=13.92u  $ 4 strings
xmp_q6 tap_q6 gate_q6 vref vref sg13_lv_pmos w=29.6u l=0.13u ng=4 ad=10.06p as=10.06p pd=61.92u ps=61.92u  $ 4 strings
xdn_q6 dummy_q6 gate_q6 vss vss sg13_lv_nmos w=9.8u l=0.13u ng=7 ad=3.332p as=3.332p pd=24.36u ps=24.36u  $ 7 dummy legs
xdp_q6 dummy_q6 gate_q6 vref vref sg13_lv_pmos w=51.8u l=0.13u ng=7 ad=17.61p as=17.61p pd=108.4u ps=108.4u  $ 7 dummy legs
xcd_q6 dummy_q6 vss cap_cmim w=6.11u l=6.11u  $ 8 fF a dummy leg
xcwr_q6 retimed_q6 vss cparasitic c=2f
xcwg_q6 gate_q6 vss cparasitic c=5f
xcwt_q6 tap_q6 vss cparasitic c=4f

* SUPPLY DECOUPLING
xdecouple vdd vss cap_cmim w=26u l=26u  $ 1 pF under the flop rows

.ends square_drivers
