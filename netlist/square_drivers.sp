.subckt square_drivers clk rst_n phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7 phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 clkb
+ tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6 tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 vdd vref vss

* CLOCK BUFFER
* clkb also clocks the counter, so the counter and the retiming flops share one net.
xclkbuf clkb clk vdd vss sg13g2_buf_4  $ 22 clock pins and the spine
xcwclk clkb vss cparasitic c=40f

* TAPS
* Every string has its own output leg, NMOS 1.4u and PMOS 7.4u at 0.8 V drive for an
* eight-unit string and 8/7 of that for a seven-unit one, about 0.5k each way or 0.23% of
* the string. Every predriver drives the legs of the w0 tap, so the other taps carry dummy
* width up to that load. The dummy node is loaded like the near end of the strings, so the
* gate edge and the tap delay are the same for every weight.
* The output PMOS only turns on once its gate is below about 0.33 V, so the predriver
* pull-up is kept narrow to delay the falling tap by the same amount.

* I0 FROM PHASE 13, W3
xff_i0 retimed_i0 clkb phase13 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i0 gate_i0 retimed_i0 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_i0 gate_i0 retimed_i0 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i0 tap_i0 gate_i0 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=2.04p as=2.04p pd=14.72u ps=14.72u  $ 2 long and 2 short strings
xmp_i0 tap_i0 gate_i0 vref vref sg13_lv_pmos w=31.72u l=0.13u ng=4 ad=10.78p as=10.78p pd=66.16u ps=66.16u  $ 2 long and 2 short strings
xdn_i0 dummy_i0 gate_i0 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=7 ad=3.264p as=3.264p pd=23.96u ps=23.96u  $ dummy width up to the w0 load
xdp_i0 dummy_i0 gate_i0 vref vref sg13_lv_pmos w=50.76u l=0.13u ng=7 ad=17.26p as=17.26p pd=106.3u ps=106.3u
xcd_i0 dummy_i0 vss cap_cmim w=6.05u l=6.05u  $ 8 fF for each 1.4u of dummy width
xcwr_i0 retimed_i0 vss cparasitic c=2f
xcwg_i0 gate_i0 vss cparasitic c=5f
xcwt_i0 tap_i0 vss cparasitic c=4f

* I1 FROM PHASE 14, W2
xff_i1 retimed_i1 clkb phase14 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i1 gate_i1 retimed_i1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_i1 gate_i1 retimed_i1 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i1 tap_i1 gate_i1 vss vss sg13_lv_nmos w=11u l=0.13u ng=7 ad=3.74p as=3.74p pd=26.76u ps=26.76u  $ 1 long and 6 short strings
xmp_i1 tap_i1 gate_i1 vref vref sg13_lv_pmos w=58.16u l=0.13u ng=7 ad=19.77p as=19.77p pd=121.1u ps=121.1u  $ 1 long and 6 short strings
xdn_i1 dummy_i1 gate_i1 vss vss sg13_lv_nmos w=4.6u l=0.13u ng=3 ad=1.564p as=1.564p pd=11.24u ps=11.24u  $ dummy width up to the w0 load
xdp_i1 dummy_i1 gate_i1 vref vref sg13_lv_pmos w=24.32u l=0.13u ng=3 ad=8.269p as=8.269p pd=50.68u ps=50.68u
xcd_i1 dummy_i1 vss cap_cmim w=4.19u l=4.19u  $ 8 fF for each 1.4u of dummy width
xcwr_i1 retimed_i1 vss cparasitic c=2f
xcwg_i1 gate_i1 vss cparasitic c=5f
xcwt_i1 tap_i1 vss cparasitic c=7f

* I2 FROM PHASE 15, W1
xff_i2 retimed_i2 clkb phase15 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i2 gate_i2 retimed_i2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_i2 gate_i2 retimed_i2 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i2 tap_i2 gate_i2 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=9 ad=4.896p as=4.896p pd=34.92u ps=34.92u  $ 9 short strings
xmp_i2 tap_i2 gate_i2 vref vref sg13_lv_pmos w=76.14u l=0.13u ng=9 ad=25.89p as=25.89p pd=158.4u ps=158.4u  $ 9 short strings
xdn_i2 dummy_i2 gate_i2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ dummy width up to the w0 load
xdp_i2 dummy_i2 gate_i2 vref vref sg13_lv_pmos w=6.34u l=0.13u ng=1 ad=2.156p as=2.156p pd=13.36u ps=13.36u
xcd_i2 dummy_i2 vss cap_cmim w=2.14u l=2.14u  $ 8 fF for each 1.4u of dummy width
xcwr_i2 retimed_i2 vss cparasitic c=2f
xcwg_i2 gate_i2 vss cparasitic c=5f
xcwt_i2 tap_i2 vss cparasitic c=9f

* I3 FROM PHASE 0, W0
xff_i3 retimed_i3 clkb phase0 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i3 gate_i3 retimed_i3 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_i3 gate_i3 retimed_i3 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i3 tap_i3 gate_i3 vss vss sg13_lv_nmos w=15.6u l=0.13u ng=10 ad=5.304p as=5.304p pd=38u ps=38u  $ 2 long and 8 short strings
xmp_i3 tap_i3 gate_i3 vref vref sg13_lv_pmos w=82.48u l=0.13u ng=10 ad=28.04p as=28.04p pd=171.8u ps=171.8u  $ 2 long and 8 short strings
xcwr_i3 retimed_i3 vss cparasitic c=2f
xcwg_i3 gate_i3 vss cparasitic c=5f
xcwt_i3 tap_i3 vss cparasitic c=10f

* I4 FROM PHASE 1, W1
xff_i4 retimed_i4 clkb phase1 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i4 gate_i4 retimed_i4 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_i4 gate_i4 retimed_i4 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i4 tap_i4 gate_i4 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=9 ad=4.896p as=4.896p pd=34.92u ps=34.92u  $ 9 short strings
xmp_i4 tap_i4 gate_i4 vref vref sg13_lv_pmos w=76.14u l=0.13u ng=9 ad=25.89p as=25.89p pd=158.4u ps=158.4u  $ 9 short strings
xdn_i4 dummy_i4 gate_i4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ dummy width up to the w0 load
xdp_i4 dummy_i4 gate_i4 vref vref sg13_lv_pmos w=6.34u l=0.13u ng=1 ad=2.156p as=2.156p pd=13.36u ps=13.36u
xcd_i4 dummy_i4 vss cap_cmim w=2.14u l=2.14u  $ 8 fF for each 1.4u of dummy width
xcwr_i4 retimed_i4 vss cparasitic c=2f
xcwg_i4 gate_i4 vss cparasitic c=5f
xcwt_i4 tap_i4 vss cparasitic c=9f

* I5 FROM PHASE 2, W2
xff_i5 retimed_i5 clkb phase2 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i5 gate_i5 retimed_i5 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_i5 gate_i5 retimed_i5 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i5 tap_i5 gate_i5 vss vss sg13_lv_nmos w=11u l=0.13u ng=7 ad=3.74p as=3.74p pd=26.76u ps=26.76u  $ 1 long and 6 short strings
xmp_i5 tap_i5 gate_i5 vref vref sg13_lv_pmos w=58.16u l=0.13u ng=7 ad=19.77p as=19.77p pd=121.1u ps=121.1u  $ 1 long and 6 short strings
xdn_i5 dummy_i5 gate_i5 vss vss sg13_lv_nmos w=4.6u l=0.13u ng=3 ad=1.564p as=1.564p pd=11.24u ps=11.24u  $ dummy width up to the w0 load
xdp_i5 dummy_i5 gate_i5 vref vref sg13_lv_pmos w=24.32u l=0.13u ng=3 ad=8.269p as=8.269p pd=50.68u ps=50.68u
xcd_i5 dummy_i5 vss cap_cmim w=4.19u l=4.19u  $ 8 fF for each 1.4u of dummy width
xcwr_i5 retimed_i5 vss cparasitic c=2f
xcwg_i5 gate_i5 vss cparasitic c=5f
xcwt_i5 tap_i5 vss cparasitic c=7f

* I6 FROM PHASE 3, W3
xff_i6 retimed_i6 clkb phase3 rst_n vdd vss sg13g2_dfrbpq_1
xpn_i6 gate_i6 retimed_i6 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_i6 gate_i6 retimed_i6 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_i6 tap_i6 gate_i6 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=2.04p as=2.04p pd=14.72u ps=14.72u  $ 2 long and 2 short strings
xmp_i6 tap_i6 gate_i6 vref vref sg13_lv_pmos w=31.72u l=0.13u ng=4 ad=10.78p as=10.78p pd=66.16u ps=66.16u  $ 2 long and 2 short strings
xdn_i6 dummy_i6 gate_i6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=7 ad=3.264p as=3.264p pd=23.96u ps=23.96u  $ dummy width up to the w0 load
xdp_i6 dummy_i6 gate_i6 vref vref sg13_lv_pmos w=50.76u l=0.13u ng=7 ad=17.26p as=17.26p pd=106.3u ps=106.3u
xcd_i6 dummy_i6 vss cap_cmim w=6.05u l=6.05u  $ 8 fF for each 1.4u of dummy width
xcwr_i6 retimed_i6 vss cparasitic c=2f
xcwg_i6 gate_i6 vss cparasitic c=5f
xcwt_i6 tap_i6 vss cparasitic c=4f

* Q0 FROM PHASE 1, W3
xff_q0 retimed_q0 clkb phase1 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q0 gate_q0 retimed_q0 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_q0 gate_q0 retimed_q0 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q0 tap_q0 gate_q0 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=2.04p as=2.04p pd=14.72u ps=14.72u  $ 2 long and 2 short strings
xmp_q0 tap_q0 gate_q0 vref vref sg13_lv_pmos w=31.72u l=0.13u ng=4 ad=10.78p as=10.78p pd=66.16u ps=66.16u  $ 2 long and 2 short strings
xdn_q0 dummy_q0 gate_q0 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=7 ad=3.264p as=3.264p pd=23.96u ps=23.96u  $ dummy width up to the w0 load
xdp_q0 dummy_q0 gate_q0 vref vref sg13_lv_pmos w=50.76u l=0.13u ng=7 ad=17.26p as=17.26p pd=106.3u ps=106.3u
xcd_q0 dummy_q0 vss cap_cmim w=6.05u l=6.05u  $ 8 fF for each 1.4u of dummy width
xcwr_q0 retimed_q0 vss cparasitic c=2f
xcwg_q0 gate_q0 vss cparasitic c=5f
xcwt_q0 tap_q0 vss cparasitic c=4f

* Q1 FROM PHASE 2, W2
xff_q1 retimed_q1 clkb phase2 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q1 gate_q1 retimed_q1 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_q1 gate_q1 retimed_q1 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q1 tap_q1 gate_q1 vss vss sg13_lv_nmos w=11u l=0.13u ng=7 ad=3.74p as=3.74p pd=26.76u ps=26.76u  $ 1 long and 6 short strings
xmp_q1 tap_q1 gate_q1 vref vref sg13_lv_pmos w=58.16u l=0.13u ng=7 ad=19.77p as=19.77p pd=121.1u ps=121.1u  $ 1 long and 6 short strings
xdn_q1 dummy_q1 gate_q1 vss vss sg13_lv_nmos w=4.6u l=0.13u ng=3 ad=1.564p as=1.564p pd=11.24u ps=11.24u  $ dummy width up to the w0 load
xdp_q1 dummy_q1 gate_q1 vref vref sg13_lv_pmos w=24.32u l=0.13u ng=3 ad=8.269p as=8.269p pd=50.68u ps=50.68u
xcd_q1 dummy_q1 vss cap_cmim w=4.19u l=4.19u  $ 8 fF for each 1.4u of dummy width
xcwr_q1 retimed_q1 vss cparasitic c=2f
xcwg_q1 gate_q1 vss cparasitic c=5f
xcwt_q1 tap_q1 vss cparasitic c=7f

* Q2 FROM PHASE 3, W1
xff_q2 retimed_q2 clkb phase3 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q2 gate_q2 retimed_q2 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_q2 gate_q2 retimed_q2 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q2 tap_q2 gate_q2 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=9 ad=4.896p as=4.896p pd=34.92u ps=34.92u  $ 9 short strings
xmp_q2 tap_q2 gate_q2 vref vref sg13_lv_pmos w=76.14u l=0.13u ng=9 ad=25.89p as=25.89p pd=158.4u ps=158.4u  $ 9 short strings
xdn_q2 dummy_q2 gate_q2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ dummy width up to the w0 load
xdp_q2 dummy_q2 gate_q2 vref vref sg13_lv_pmos w=6.34u l=0.13u ng=1 ad=2.156p as=2.156p pd=13.36u ps=13.36u
xcd_q2 dummy_q2 vss cap_cmim w=2.14u l=2.14u  $ 8 fF for each 1.4u of dummy width
xcwr_q2 retimed_q2 vss cparasitic c=2f
xcwg_q2 gate_q2 vss cparasitic c=5f
xcwt_q2 tap_q2 vss cparasitic c=9f

* Q3 FROM PHASE 4, W0
xff_q3 retimed_q3 clkb phase4 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q3 gate_q3 retimed_q3 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_q3 gate_q3 retimed_q3 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q3 tap_q3 gate_q3 vss vss sg13_lv_nmos w=15.6u l=0.13u ng=10 ad=5.304p as=5.304p pd=38u ps=38u  $ 2 long and 8 short strings
xmp_q3 tap_q3 gate_q3 vref vref sg13_lv_pmos w=82.48u l=0.13u ng=10 ad=28.04p as=28.04p pd=171.8u ps=171.8u  $ 2 long and 8 short strings
xcwr_q3 retimed_q3 vss cparasitic c=2f
xcwg_q3 gate_q3 vss cparasitic c=5f
xcwt_q3 tap_q3 vss cparasitic c=10f

* Q4 FROM PHASE 5, W1
xff_q4 retimed_q4 clkb phase5 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q4 gate_q4 retimed_q4 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_q4 gate_q4 retimed_q4 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q4 tap_q4 gate_q4 vss vss sg13_lv_nmos w=14.4u l=0.13u ng=9 ad=4.896p as=4.896p pd=34.92u ps=34.92u  $ 9 short strings
xmp_q4 tap_q4 gate_q4 vref vref sg13_lv_pmos w=76.14u l=0.13u ng=9 ad=25.89p as=25.89p pd=158.4u ps=158.4u  $ 9 short strings
xdn_q4 dummy_q4 gate_q4 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.408p as=0.408p pd=3.08u ps=3.08u  $ dummy width up to the w0 load
xdp_q4 dummy_q4 gate_q4 vref vref sg13_lv_pmos w=6.34u l=0.13u ng=1 ad=2.156p as=2.156p pd=13.36u ps=13.36u
xcd_q4 dummy_q4 vss cap_cmim w=2.14u l=2.14u  $ 8 fF for each 1.4u of dummy width
xcwr_q4 retimed_q4 vss cparasitic c=2f
xcwg_q4 gate_q4 vss cparasitic c=5f
xcwt_q4 tap_q4 vss cparasitic c=9f

* Q5 FROM PHASE 6, W2
xff_q5 retimed_q5 clkb phase6 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q5 gate_q5 retimed_q5 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_q5 gate_q5 retimed_q5 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q5 tap_q5 gate_q5 vss vss sg13_lv_nmos w=11u l=0.13u ng=7 ad=3.74p as=3.74p pd=26.76u ps=26.76u  $ 1 long and 6 short strings
xmp_q5 tap_q5 gate_q5 vref vref sg13_lv_pmos w=58.16u l=0.13u ng=7 ad=19.77p as=19.77p pd=121.1u ps=121.1u  $ 1 long and 6 short strings
xdn_q5 dummy_q5 gate_q5 vss vss sg13_lv_nmos w=4.6u l=0.13u ng=3 ad=1.564p as=1.564p pd=11.24u ps=11.24u  $ dummy width up to the w0 load
xdp_q5 dummy_q5 gate_q5 vref vref sg13_lv_pmos w=24.32u l=0.13u ng=3 ad=8.269p as=8.269p pd=50.68u ps=50.68u
xcd_q5 dummy_q5 vss cap_cmim w=4.19u l=4.19u  $ 8 fF for each 1.4u of dummy width
xcwr_q5 retimed_q5 vss cparasitic c=2f
xcwg_q5 gate_q5 vss cparasitic c=5f
xcwt_q5 tap_q5 vss cparasitic c=7f

* Q6 FROM PHASE 7, W3
xff_q6 retimed_q6 clkb phase7 rst_n vdd vss sg13g2_dfrbpq_1
xpn_q6 gate_q6 retimed_q6 vss vss sg13_lv_nmos w=2.96u l=0.13u ng=4 ad=1.006p as=1.006p pd=8.64u ps=8.64u  $ w0 legs, sharp fall
xpp_q6 gate_q6 retimed_q6 vdd vdd sg13_lv_pmos w=3.64u l=0.13u ng=4 ad=1.238p as=1.238p pd=10u ps=10u  $ narrow, so the tap falls as late as it rises
xmn_q6 tap_q6 gate_q6 vss vss sg13_lv_nmos w=6u l=0.13u ng=4 ad=2.04p as=2.04p pd=14.72u ps=14.72u  $ 2 long and 2 short strings
xmp_q6 tap_q6 gate_q6 vref vref sg13_lv_pmos w=31.72u l=0.13u ng=4 ad=10.78p as=10.78p pd=66.16u ps=66.16u  $ 2 long and 2 short strings
xdn_q6 dummy_q6 gate_q6 vss vss sg13_lv_nmos w=9.6u l=0.13u ng=7 ad=3.264p as=3.264p pd=23.96u ps=23.96u  $ dummy width up to the w0 load
xdp_q6 dummy_q6 gate_q6 vref vref sg13_lv_pmos w=50.76u l=0.13u ng=7 ad=17.26p as=17.26p pd=106.3u ps=106.3u
xcd_q6 dummy_q6 vss cap_cmim w=6.05u l=6.05u  $ 8 fF for each 1.4u of dummy width
xcwr_q6 retimed_q6 vss cparasitic c=2f
xcwg_q6 gate_q6 vss cparasitic c=5f
xcwt_q6 tap_q6 vss cparasitic c=4f

* SUPPLY DECOUPLING
xdecouple vdd vss cap_cmim w=26u l=26u  $ 1 pF under the flop rows

.ends square_drivers
