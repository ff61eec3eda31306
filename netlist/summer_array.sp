.subckt summer_array tap_i0 tap_i1 tap_i2 tap_i3 tap_i4 tap_i5 tap_i6
+ tap_q0 tap_q1 tap_q2 tap_q3 tap_q4 tap_q5 tap_q6 sum_i sum_q vss

* Every string is four identical units, so every tap sees the same distributed RC and
* the weights differ only in their count of strings. Each unit is its own instance to
* get its own mismatch draw.

* I0, W3, 4 STRINGS
xr_i0_1_1 tap_i0 i0_1_1 vss rppd w=0.5u l=104u  $ 53k unit, 55 strings of 212k give 3.86k
xr_i0_1_2 i0_1_1 i0_1_2 vss rppd w=0.5u l=104u
xr_i0_1_3 i0_1_2 i0_1_3 vss rppd w=0.5u l=104u
xr_i0_1_4 i0_1_3 sum_i vss rppd w=0.5u l=104u
xr_i0_2_1 tap_i0 i0_2_1 vss rppd w=0.5u l=104u
xr_i0_2_2 i0_2_1 i0_2_2 vss rppd w=0.5u l=104u
xr_i0_2_3 i0_2_2 i0_2_3 vss rppd w=0.5u l=104u
xr_i0_2_4 i0_2_3 sum_i vss rppd w=0.5u l=104u
xr_i0_3_1 tap_i0 i0_3_1 vss rppd w=0.5u l=104u
xr_i0_3_2 i0_3_1 i0_3_2 vss rppd w=0.5u l=104u
xr_i0_3_3 i0_3_2 i0_3_3 vss rppd w=0.5u l=104u
xr_i0_3_4 i0_3_3 sum_i vss rppd w=0.5u l=104u
xr_i0_4_1 tap_i0 i0_4_1 vss rppd w=0.5u l=104u
xr_i0_4_2 i0_4_1 i0_4_2 vss rppd w=0.5u l=104u
xr_i0_4_3 i0_4_2 i0_4_3 vss rppd w=0.5u l=104u
xr_i0_4_4 i0_4_3 sum_i vss rppd w=0.5u l=104u

* I1, W2, 8 STRINGS
xr_i1_1_1 tap_i1 i1_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_i1_1_2 i1_1_1 i1_1_2 vss rppd w=0.5u l=104u
xr_i1_1_3 i1_1_2 i1_1_3 vss rppd w=0.5u l=104u
xr_i1_1_4 i1_1_3 sum_i vss rppd w=0.5u l=104u
xr_i1_2_1 tap_i1 i1_2_1 vss rppd w=0.5u l=104u
xr_i1_2_2 i1_2_1 i1_2_2 vss rppd w=0.5u l=104u
xr_i1_2_3 i1_2_2 i1_2_3 vss rppd w=0.5u l=104u
xr_i1_2_4 i1_2_3 sum_i vss rppd w=0.5u l=104u
xr_i1_3_1 tap_i1 i1_3_1 vss rppd w=0.5u l=104u
xr_i1_3_2 i1_3_1 i1_3_2 vss rppd w=0.5u l=104u
xr_i1_3_3 i1_3_2 i1_3_3 vss rppd w=0.5u l=104u
xr_i1_3_4 i1_3_3 sum_i vss rppd w=0.5u l=104u
xr_i1_4_1 tap_i1 i1_4_1 vss rppd w=0.5u l=104u
xr_i1_4_2 i1_4_1 i1_4_2 vss rppd w=0.5u l=104u
xr_i1_4_3 i1_4_2 i1_4_3 vss rppd w=0.5u l=104u
xr_i1_4_4 i1_4_3 sum_i vss rppd w=0.5u l=104u
xr_i1_5_1 tap_i1 i1_5_1 vss rppd w=0.5u l=104u
xr_i1_5_2 i1_5_1 i1_5_2 vss rppd w=0.5u l=104u
xr_i1_5_3 i1_5_2 i1_5_3 vss rppd w=0.5u l=104u
xr_i1_5_4 i1_5_3 sum_i vss rppd w=0.5u l=104u
xr_i1_6_1 tap_i1 i1_6_1 vss rppd w=0.5u l=104u
xr_i1_6_2 i1_6_1 i1_6_2 vss rppd w=0.5u l=104u
xr_i1_6_3 i1_6_2 i1_6_3 vss rppd w=0.5u l=104u
xr_i1_6_4 i1_6_3 sum_i vss rppd w=0.5u l=104u
xr_i1_7_1 tap_i1 i1_7_1 vss rppd w=0.5u l=104u
xr_i1_7_2 i1_7_1 i1_7_2 vss rppd w=0.5u l=104u
xr_i1_7_3 i1_7_2 i1_7_3 vss rppd w=0.5u l=104u
xr_i1_7_4 i1_7_3 sum_i vss rppd w=0.5u l=104u
xr_i1_8_1 tap_i1 i1_8_1 vss rppd w=0.5u l=104u
xr_i1_8_2 i1_8_1 i1_8_2 vss rppd w=0.5u l=104u
xr_i1_8_3 i1_8_2 i1_8_3 vss rppd w=0.5u l=104u
xr_i1_8_4 i1_8_3 sum_i vss rppd w=0.5u l=104u

* I2, W1, 10 STRINGS
xr_i2_1_1 tap_i2 i2_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_i2_1_2 i2_1_1 i2_1_2 vss rppd w=0.5u l=104u
xr_i2_1_3 i2_1_2 i2_1_3 vss rppd w=0.5u l=104u
xr_i2_1_4 i2_1_3 sum_i vss rppd w=0.5u l=104u
xr_i2_2_1 tap_i2 i2_2_1 vss rppd w=0.5u l=104u
xr_i2_2_2 i2_2_1 i2_2_2 vss rppd w=0.5u l=104u
xr_i2_2_3 i2_2_2 i2_2_3 vss rppd w=0.5u l=104u
xr_i2_2_4 i2_2_3 sum_i vss rppd w=0.5u l=104u
xr_i2_3_1 tap_i2 i2_3_1 vss rppd w=0.5u l=104u
xr_i2_3_2 i2_3_1 i2_3_2 vss rppd w=0.5u l=104u
xr_i2_3_3 i2_3_2 i2_3_3 vss rppd w=0.5u l=104u
xr_i2_3_4 i2_3_3 sum_i vss rppd w=0.5u l=104u
xr_i2_4_1 tap_i2 i2_4_1 vss rppd w=0.5u l=104u
xr_i2_4_2 i2_4_1 i2_4_2 vss rppd w=0.5u l=104u
xr_i2_4_3 i2_4_2 i2_4_3 vss rppd w=0.5u l=104u
xr_i2_4_4 i2_4_3 sum_i vss rppd w=0.5u l=104u
xr_i2_5_1 tap_i2 i2_5_1 vss rppd w=0.5u l=104u
xr_i2_5_2 i2_5_1 i2_5_2 vss rppd w=0.5u l=104u
xr_i2_5_3 i2_5_2 i2_5_3 vss rppd w=0.5u l=104u
xr_i2_5_4 i2_5_3 sum_i vss rppd w=0.5u l=104u
xr_i2_6_1 tap_i2 i2_6_1 vss rppd w=0.5u l=104u
xr_i2_6_2 i2_6_1 i2_6_2 vss rppd w=0.5u l=104u
xr_i2_6_3 i2_6_2 i2_6_3 vss rppd w=0.5u l=104u
xr_i2_6_4 i2_6_3 sum_i vss rppd w=0.5u l=104u
xr_i2_7_1 tap_i2 i2_7_1 vss rppd w=0.5u l=104u
xr_i2_7_2 i2_7_1 i2_7_2 vss rppd w=0.5u l=104u
xr_i2_7_3 i2_7_2 i2_7_3 vss rppd w=0.5u l=104u
xr_i2_7_4 i2_7_3 sum_i vss rppd w=0.5u l=104u
xr_i2_8_1 tap_i2 i2_8_1 vss rppd w=0.5u l=104u
xr_i2_8_2 i2_8_1 i2_8_2 vss rppd w=0.5u l=104u
xr_i2_8_3 i2_8_2 i2_8_3 vss rppd w=0.5u l=104u
xr_i2_8_4 i2_8_3 sum_i vss rppd w=0.5u l=104u
xr_i2_9_1 tap_i2 i2_9_1 vss rppd w=0.5u l=104u
xr_i2_9_2 i2_9_1 i2_9_2 vss rppd w=0.5u l=104u
xr_i2_9_3 i2_9_2 i2_9_3 vss rppd w=0.5u l=104u
xr_i2_9_4 i2_9_3 sum_i vss rppd w=0.5u l=104u
xr_i2_10_1 tap_i2 i2_10_1 vss rppd w=0.5u l=104u
xr_i2_10_2 i2_10_1 i2_10_2 vss rppd w=0.5u l=104u
xr_i2_10_3 i2_10_2 i2_10_3 vss rppd w=0.5u l=104u
xr_i2_10_4 i2_10_3 sum_i vss rppd w=0.5u l=104u

* I3, W0, 11 STRINGS
xr_i3_1_1 tap_i3 i3_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_i3_1_2 i3_1_1 i3_1_2 vss rppd w=0.5u l=104u
xr_i3_1_3 i3_1_2 i3_1_3 vss rppd w=0.5u l=104u
xr_i3_1_4 i3_1_3 sum_i vss rppd w=0.5u l=104u
xr_i3_2_1 tap_i3 i3_2_1 vss rppd w=0.5u l=104u
xr_i3_2_2 i3_2_1 i3_2_2 vss rppd w=0.5u l=104u
xr_i3_2_3 i3_2_2 i3_2_3 vss rppd w=0.5u l=104u
xr_i3_2_4 i3_2_3 sum_i vss rppd w=0.5u l=104u
xr_i3_3_1 tap_i3 i3_3_1 vss rppd w=0.5u l=104u
xr_i3_3_2 i3_3_1 i3_3_2 vss rppd w=0.5u l=104u
xr_i3_3_3 i3_3_2 i3_3_3 vss rppd w=0.5u l=104u
xr_i3_3_4 i3_3_3 sum_i vss rppd w=0.5u l=104u
xr_i3_4_1 tap_i3 i3_4_1 vss rppd w=0.5u l=104u
xr_i3_4_2 i3_4_1 i3_4_2 vss rppd w=0.5u l=104u
xr_i3_4_3 i3_4_2 i3_4_3 vss rppd w=0.5u l=104u
xr_i3_4_4 i3_4_3 sum_i vss rppd w=0.5u l=104u
xr_i3_5_1 tap_i3 i3_5_1 vss rppd w=0.5u l=104u
xr_i3_5_2 i3_5_1 i3_5_2 vss rppd w=0.5u l=104u
xr_i3_5_3 i3_5_2 i3_5_3 vss rppd w=0.5u l=104u
xr_i3_5_4 i3_5_3 sum_i vss rppd w=0.5u l=104u
xr_i3_6_1 tap_i3 i3_6_1 vss rppd w=0.5u l=104u
xr_i3_6_2 i3_6_1 i3_6_2 vss rppd w=0.5u l=104u
xr_i3_6_3 i3_6_2 i3_6_3 vss rppd w=0.5u l=104u
xr_i3_6_4 i3_6_3 sum_i vss rppd w=0.5u l=104u
xr_i3_7_1 tap_i3 i3_7_1 vss rppd w=0.5u l=104u
xr_i3_7_2 i3_7_1 i3_7_2 vss rppd w=0.5u l=104u
xr_i3_7_3 i3_7_2 i3_7_3 vss rppd w=0.5u l=104u
xr_i3_7_4 i3_7_3 sum_i vss rppd w=0.5u l=104u
xr_i3_8_1 tap_i3 i3_8_1 vss rppd w=0.5u l=104u
xr_i3_8_2 i3_8_1 i3_8_2 vss rppd w=0.5u l=104u
xr_i3_8_3 i3_8_2 i3_8_3 vss rppd w=0.5u l=104u
xr_i3_8_4 i3_8_3 sum_i vss rppd w=0.5u l=104u
xr_i3_9_1 tap_i3 i3_9_1 vss rppd w=0.5u l=104u
xr_i3_9_2 i3_9_1 i3_9_2 vss rppd w=0.5u l=104u
xr_i3_9_3 i3_9_2 i3_9_3 vss rppd w=0.5u l=104u
xr_i3_9_4 i3_9_3 sum_i vss rppd w=0.5u l=104u
xr_i3_10_1 tap_i3 i3_10_1 vss rppd w=0.5u l=104u
xr_i3_10_2 i3_10_1 i3_10_2 vss rppd w=0.5u l=104u
xr_i3_10_3 i3_10_2 i3_10_3 vss rppd w=0.5u l=104u
xr_i3_10_4 i3_10_3 sum_i vss rppd w=0.5u l=104u
xr_i3_11_1 tap_i3 i3_11_1 vss rppd w=0.5u l=104u
xr_i3_11_2 i3_11_1 i3_11_2 vss rppd w=0.5u l=104u
xr_i3_11_3 i3_11_2 i3_11_3 vss rppd w=0.5u l=104u
xr_i3_11_4 i3_11_3 sum_i vss rppd w=0.5u l=104u

* I4, W1, 10 STRINGS
xr_i4_1_1 tap_i4 i4_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_i4_1_2 i4_1_1 i4_1_2 vss rppd w=0.5u l=104u
xr_i4_1_3 i4_1_2 i4_1_3 vss rppd w=0.5u l=104u
xr_i4_1_4 i4_1_3 sum_i vss rppd w=0.5u l=104u
xr_i4_2_1 tap_i4 i4_2_1 vss rppd w=0.5u l=104u
xr_i4_2_2 i4_2_1 i4_2_2 vss rppd w=0.5u l=104u
xr_i4_2_3 i4_2_2 i4_2_3 vss rppd w=0.5u l=104u
xr_i4_2_4 i4_2_3 sum_i vss rppd w=0.5u l=104u
xr_i4_3_1 tap_i4 i4_3_1 vss rppd w=0.5u l=104u
xr_i4_3_2 i4_3_1 i4_3_2 vss rppd w=0.5u l=104u
xr_i4_3_3 i4_3_2 i4_3_3 vss rppd w=0.5u l=104u
xr_i4_3_4 i4_3_3 sum_i vss rppd w=0.5u l=104u
xr_i4_4_1 tap_i4 i4_4_1 vss rppd w=0.5u l=104u
xr_i4_4_2 i4_4_1 i4_4_2 vss rppd w=0.5u l=104u
xr_i4_4_3 i4_4_2 i4_4_3 vss rppd w=0.5u l=104u
xr_i4_4_4 i4_4_3 sum_i vss rppd w=0.5u l=104u
xr_i4_5_1 tap_i4 i4_5_1 vss rppd w=0.5u l=104u
xr_i4_5_2 i4_5_1 i4_5_2 vss rppd w=0.5u l=104u
xr_i4_5_3 i4_5_2 i4_5_3 vss rppd w=0.5u l=104u
xr_i4_5_4 i4_5_3 sum_i vss rppd w=0.5u l=104u
xr_i4_6_1 tap_i4 i4_6_1 vss rppd w=0.5u l=104u
xr_i4_6_2 i4_6_1 i4_6_2 vss rppd w=0.5u l=104u
xr_i4_6_3 i4_6_2 i4_6_3 vss rppd w=0.5u l=104u
xr_i4_6_4 i4_6_3 sum_i vss rppd w=0.5u l=104u
xr_i4_7_1 tap_i4 i4_7_1 vss rppd w=0.5u l=104u
xr_i4_7_2 i4_7_1 i4_7_2 vss rppd w=0.5u l=104u
xr_i4_7_3 i4_7_2 i4_7_3 vss rppd w=0.5u l=104u
xr_i4_7_4 i4_7_3 sum_i vss rppd w=0.5u l=104u
xr_i4_8_1 tap_i4 i4_8_1 vss rppd w=0.5u l=104u
xr_i4_8_2 i4_8_1 i4_8_2 vss rppd w=0.5u l=104u
xr_i4_8_3 i4_8_2 i4_8_3 vss rppd w=0.5u l=104u
xr_i4_8_4 i4_8_3 sum_i vss rppd w=0.5u l=104u
xr_i4_9_1 tap_i4 i4_9_1 vss rppd w=0.5u l=104u
xr_i4_9_2 i4_9_1 i4_9_2 vss rppd w=0.5u l=104u
xr_i4_9_3 i4_9_2 i4_9_3 vss rppd w=0.5u l=104u
xr_i4_9_4 i4_9_3 sum_i vss rppd w=0.5u l=104u
xr_i4_10_1 tap_i4 i4_10_1 vss rppd w=0.5u l=104u
xr_i4_10_2 i4_10_1 i4_10_2 vss rppd w=0.5u l=104u
xr_i4_10_3 i4_10_2 i4_10_3 vss rppd w=0.5u l=104u
xr_i4_10_4 i4_10_3 sum_i vss rppd w=0.5u l=104u

* I5, W2, 8 STRINGS
xr_i5_1_1 tap_i5 i5_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_i5_1_2 i5_1_1 i5_1_2 vss rppd w=0.5u l=104u
xr_i5_1_3 i5_1_2 i5_1_3 vss rppd w=0.5u l=104u
xr_i5_1_4 i5_1_3 sum_i vss rppd w=0.5u l=104u
xr_i5_2_1 tap_i5 i5_2_1 vss rppd w=0.5u l=104u
xr_i5_2_2 i5_2_1 i5_2_2 vss rppd w=0.5u l=104u
xr_i5_2_3 i5_2_2 i5_2_3 vss rppd w=0.5u l=104u
xr_i5_2_4 i5_2_3 sum_i vss rppd w=0.5u l=104u
xr_i5_3_1 tap_i5 i5_3_1 vss rppd w=0.5u l=104u
xr_i5_3_2 i5_3_1 i5_3_2 vss rppd w=0.5u l=104u
xr_i5_3_3 i5_3_2 i5_3_3 vss rppd w=0.5u l=104u
xr_i5_3_4 i5_3_3 sum_i vss rppd w=0.5u l=104u
xr_i5_4_1 tap_i5 i5_4_1 vss rppd w=0.5u l=104u
xr_i5_4_2 i5_4_1 i5_4_2 vss rppd w=0.5u l=104u
xr_i5_4_3 i5_4_2 i5_4_3 vss rppd w=0.5u l=104u
xr_i5_4_4 i5_4_3 sum_i vss rppd w=0.5u l=104u
xr_i5_5_1 tap_i5 i5_5_1 vss rppd w=0.5u l=104u
xr_i5_5_2 i5_5_1 i5_5_2 vss rppd w=0.5u l=104u
xr_i5_5_3 i5_5_2 i5_5_3 vss rppd w=0.5u l=104u
xr_i5_5_4 i5_5_3 sum_i vss rppd w=0.5u l=104u
xr_i5_6_1 tap_i5 i5_6_1 vss rppd w=0.5u l=104u
xr_i5_6_2 i5_6_1 i5_6_2 vss rppd w=0.5u l=104u
xr_i5_6_3 i5_6_2 i5_6_3 vss rppd w=0.5u l=104u
xr_i5_6_4 i5_6_3 sum_i vss rppd w=0.5u l=104u
xr_i5_7_1 tap_i5 i5_7_1 vss rppd w=0.5u l=104u
xr_i5_7_2 i5_7_1 i5_7_2 vss rppd w=0.5u l=104u
xr_i5_7_3 i5_7_2 i5_7_3 vss rppd w=0.5u l=104u
xr_i5_7_4 i5_7_3 sum_i vss rppd w=0.5u l=104u
xr_i5_8_1 tap_i5 i5_8_1 vss rppd w=0.5u l=104u
xr_i5_8_2 i5_8_1 i5_8_2 vss rppd w=0.5u l=104u
xr_i5_8_3 i5_8_2 i5_8_3 vss rppd w=0.5u l=104u
xr_i5_8_4 i5_8_3 sum_i vss rppd w=0.5u l=104u

* I6, W3, 4 STRINGS
xr_i6_1_1 tap_i6 i6_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_i6_1_2 i6_1_1 i6_1_2 vss rppd w=0.5u l=104u
xr_i6_1_3 i6_1_2 i6_1_3 vss rppd w=0.5u l=104u
xr_i6_1_4 i6_1_3 sum_i vss rppd w=0.5u l=104u
xr_i6_2_1 tap_i6 i6_2_1 vss rppd w=0.5u l=104u
xr_i6_2_2 i6_2_1 i6_2_2 vss rppd w=0.5u l=104u
xr_i6_2_3 i6_2_2 i6_2_3 vss rppd w=0.5u l=104u
xr_i6_2_4 i6_2_3 sum_i vss rppd w=0.5u l=104u
xr_i6_3_1 tap_i6 i6_3_1 vss rppd w=0.5u l=104u
xr_i6_3_2 i6_3_1 i6_3_2 vss rppd w=0.5u l=104u
xr_i6_3_3 i6_3_2 i6_3_3 vss rppd w=0.5u l=104u
xr_i6_3_4 i6_3_3 sum_i vss rppd w=0.5u l=104u
xr_i6_4_1 tap_i6 i6_4_1 vss rppd w=0.5u l=104u
xr_i6_4_2 i6_4_1 i6_4_2 vss rppd w=0.5u l=104u
xr_i6_4_3 i6_4_2 i6_4_3 vss rppd w=0.5u l=104u
xr_i6_4_4 i6_4_3 sum_i vss rppd w=0.5u l=104u

* Q0, W3, 4 STRINGS
xr_q0_1_1 tap_q0 q0_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_q0_1_2 q0_1_1 q0_1_2 vss rppd w=0.5u l=104u
xr_q0_1_3 q0_1_2 q0_1_3 vss rppd w=0.5u l=104u
xr_q0_1_4 q0_1_3 sum_q vss rppd w=0.5u l=104u
xr_q0_2_1 tap_q0 q0_2_1 vss rppd w=0.5u l=104u
xr_q0_2_2 q0_2_1 q0_2_2 vss rppd w=0.5u l=104u
xr_q0_2_3 q0_2_2 q0_2_3 vss rppd w=0.5u l=104u
xr_q0_2_4 q0_2_3 sum_q vss rppd w=0.5u l=104u
xr_q0_3_1 tap_q0 q0_3_1 vss rppd w=0.5u l=104u
xr_q0_3_2 q0_3_1 q0_3_2 vss rppd w=0.5u l=104u
xr_q0_3_3 q0_3_2 q0_3_3 vss rppd w=0.5u l=104u
xr_q0_3_4 q0_3_3 sum_q vss rppd w=0.5u l=104u
xr_q0_4_1 tap_q0 q0_4_1 vss rppd w=0.5u l=104u
xr_q0_4_2 q0_4_1 q0_4_2 vss rppd w=0.5u l=104u
xr_q0_4_3 q0_4_2 q0_4_3 vss rppd w=0.5u l=104u
xr_q0_4_4 q0_4_3 sum_q vss rppd w=0.5u l=104u

* Q1, W2, 8 STRINGS
xr_q1_1_1 tap_q1 q1_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_q1_1_2 q1_1_1 q1_1_2 vss rppd w=0.5u l=104u
xr_q1_1_3 q1_1_2 q1_1_3 vss rppd w=0.5u l=104u
xr_q1_1_4 q1_1_3 sum_q vss rppd w=0.5u l=104u
xr_q1_2_1 tap_q1 q1_2_1 vss rppd w=0.5u l=104u
xr_q1_2_2 q1_2_1 q1_2_2 vss rppd w=0.5u l=104u
xr_q1_2_3 q1_2_2 q1_2_3 vss rppd w=0.5u l=104u
xr_q1_2_4 q1_2_3 sum_q vss rppd w=0.5u l=104u
xr_q1_3_1 tap_q1 q1_3_1 vss rppd w=0.5u l=104u
xr_q1_3_2 q1_3_1 q1_3_2 vss rppd w=0.5u l=104u
xr_q1_3_3 q1_3_2 q1_3_3 vss rppd w=0.5u l=104u
xr_q1_3_4 q1_3_3 sum_q vss rppd w=0.5u l=104u
xr_q1_4_1 tap_q1 q1_4_1 vss rppd w=0.5u l=104u
xr_q1_4_2 q1_4_1 q1_4_2 vss rppd w=0.5u l=104u
xr_q1_4_3 q1_4_2 q1_4_3 vss rppd w=0.5u l=104u
xr_q1_4_4 q1_4_3 sum_q vss rppd w=0.5u l=104u
xr_q1_5_1 tap_q1 q1_5_1 vss rppd w=0.5u l=104u
xr_q1_5_2 q1_5_1 q1_5_2 vss rppd w=0.5u l=104u
xr_q1_5_3 q1_5_2 q1_5_3 vss rppd w=0.5u l=104u
xr_q1_5_4 q1_5_3 sum_q vss rppd w=0.5u l=104u
xr_q1_6_1 tap_q1 q1_6_1 vss rppd w=0.5u l=104u
xr_q1_6_2 q1_6_1 q1_6_2 vss rppd w=0.5u l=104u
xr_q1_6_3 q1_6_2 q1_6_3 vss rppd w=0.5u l=104u
xr_q1_6_4 q1_6_3 sum_q vss rppd w=0.5u l=104u
xr_q1_7_1 tap_q1 q1_7_1 vss rppd w=0.5u l=104u
xr_q1_7_2 q1_7_1 q1_7_2 vss rppd w=0.5u l=104u
xr_q1_7_3 q1_7_2 q1_7_3 vss rppd w=0.5u l=104u
xr_q1_7_4 q1_7_3 sum_q vss rppd w=0.5u l=104u
xr_q1_8_1 tap_q1 q1_8_1 vss rppd w=0.5u l=104u
xr_q1_8_2 q1_8_1 q1_8_2 vss rppd w=0.5u l=104u
xr_q1_8_3 q1_8_2 q1_8_3 vss rppd w=0.5u l=104u
xr_q1_8_4 q1_8_3 sum_q vss rppd w=0.5u l=104u

* Q2, W1, 10 STRINGS
xr_q2_1_1 tap_q2 q2_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_q2_1_2 q2_1_1 q2_1_2 vss rppd w=0.5u l=104u
xr_q2_1_3 q2_1_2 q2_1_3 vss rppd w=0.5u l=104u
xr_q2_1_4 q2_1_3 sum_q vss rppd w=0.5u l=104u
xr_q2_2_1 tap_q2 q2_2_1 vss rppd w=0.5u l=104u
xr_q2_2_2 q2_2_1 q2_2_2 vss rppd w=0.5u l=104u
xr_q2_2_3 q2_2_2 q2_2_3 vss rppd w=0.5u l=104u
xr_q2_2_4 q2_2_3 sum_q vss rppd w=0.5u l=104u
xr_q2_3_1 tap_q2 q2_3_1 vss rppd w=0.5u l=104u
xr_q2_3_2 q2_3_1 q2_3_2 vss rppd w=0.5u l=104u
xr_q2_3_3 q2_3_2 q2_3_3 vss rppd w=0.5u l=104u
xr_q2_3_4 q2_3_3 sum_q vss rppd w=0.5u l=104u
xr_q2_4_1 tap_q2 q2_4_1 vss rppd w=0.5u l=104u
xr_q2_4_2 q2_4_1 q2_4_2 vss rppd w=0.5u l=104u
xr_q2_4_3 q2_4_2 q2_4_3 vss rppd w=0.5u l=104u
xr_q2_4_4 q2_4_3 sum_q vss rppd w=0.5u l=104u
xr_q2_5_1 tap_q2 q2_5_1 vss rppd w=0.5u l=104u
xr_q2_5_2 q2_5_1 q2_5_2 vss rppd w=0.5u l=104u
xr_q2_5_3 q2_5_2 q2_5_3 vss rppd w=0.5u l=104u
xr_q2_5_4 q2_5_3 sum_q vss rppd w=0.5u l=104u
xr_q2_6_1 tap_q2 q2_6_1 vss rppd w=0.5u l=104u
xr_q2_6_2 q2_6_1 q2_6_2 vss rppd w=0.5u l=104u
xr_q2_6_3 q2_6_2 q2_6_3 vss rppd w=0.5u l=104u
xr_q2_6_4 q2_6_3 sum_q vss rppd w=0.5u l=104u
xr_q2_7_1 tap_q2 q2_7_1 vss rppd w=0.5u l=104u
xr_q2_7_2 q2_7_1 q2_7_2 vss rppd w=0.5u l=104u
xr_q2_7_3 q2_7_2 q2_7_3 vss rppd w=0.5u l=104u
xr_q2_7_4 q2_7_3 sum_q vss rppd w=0.5u l=104u
xr_q2_8_1 tap_q2 q2_8_1 vss rppd w=0.5u l=104u
xr_q2_8_2 q2_8_1 q2_8_2 vss rppd w=0.5u l=104u
xr_q2_8_3 q2_8_2 q2_8_3 vss rppd w=0.5u l=104u
xr_q2_8_4 q2_8_3 sum_q vss rppd w=0.5u l=104u
xr_q2_9_1 tap_q2 q2_9_1 vss rppd w=0.5u l=104u
xr_q2_9_2 q2_9_1 q2_9_2 vss rppd w=0.5u l=104u
xr_q2_9_3 q2_9_2 q2_9_3 vss rppd w=0.5u l=104u
xr_q2_9_4 q2_9_3 sum_q vss rppd w=0.5u l=104u
xr_q2_10_1 tap_q2 q2_10_1 vss rppd w=0.5u l=104u
xr_q2_10_2 q2_10_1 q2_10_2 vss rppd w=0.5u l=104u
xr_q2_10_3 q2_10_2 q2_10_3 vss rppd w=0.5u l=104u
xr_q2_10_4 q2_10_3 sum_q vss rppd w=0.5u l=104u

* Q3, W0, 11 STRINGS
xr_q3_1_1 tap_q3 q3_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_q3_1_2 q3_1_1 q3_1_2 vss rppd w=0.5u l=104u
xr_q3_1_3 q3_1_2 q3_1_3 vss rppd w=0.5u l=104u
xr_q3_1_4 q3_1_3 sum_q vss rppd w=0.5u l=104u
xr_q3_2_1 tap_q3 q3_2_1 vss rppd w=0.5u l=104u
xr_q3_2_2 q3_2_1 q3_2_2 vss rppd w=0.5u l=104u
xr_q3_2_3 q3_2_2 q3_2_3 vss rppd w=0.5u l=104u
xr_q3_2_4 q3_2_3 sum_q vss rppd w=0.5u l=104u
xr_q3_3_1 tap_q3 q3_3_1 vss rppd w=0.5u l=104u
xr_q3_3_2 q3_3_1 q3_3_2 vss rppd w=0.5u l=104u
xr_q3_3_3 q3_3_2 q3_3_3 vss rppd w=0.5u l=104u
xr_q3_3_4 q3_3_3 sum_q vss rppd w=0.5u l=104u
xr_q3_4_1 tap_q3 q3_4_1 vss rppd w=0.5u l=104u
xr_q3_4_2 q3_4_1 q3_4_2 vss rppd w=0.5u l=104u
xr_q3_4_3 q3_4_2 q3_4_3 vss rppd w=0.5u l=104u
xr_q3_4_4 q3_4_3 sum_q vss rppd w=0.5u l=104u
xr_q3_5_1 tap_q3 q3_5_1 vss rppd w=0.5u l=104u
xr_q3_5_2 q3_5_1 q3_5_2 vss rppd w=0.5u l=104u
xr_q3_5_3 q3_5_2 q3_5_3 vss rppd w=0.5u l=104u
xr_q3_5_4 q3_5_3 sum_q vss rppd w=0.5u l=104u
xr_q3_6_1 tap_q3 q3_6_1 vss rppd w=0.5u l=104u
xr_q3_6_2 q3_6_1 q3_6_2 vss rppd w=0.5u l=104u
xr_q3_6_3 q3_6_2 q3_6_3 vss rppd w=0.5u l=104u
xr_q3_6_4 q3_6_3 sum_q vss rppd w=0.5u l=104u
xr_q3_7_1 tap_q3 q3_7_1 vss rppd w=0.5u l=104u
xr_q3_7_2 q3_7_1 q3_7_2 vss rppd w=0.5u l=104u
xr_q3_7_3 q3_7_2 q3_7_3 vss rppd w=0.5u l=104u
xr_q3_7_4 q3_7_3 sum_q vss rppd w=0.5u l=104u
xr_q3_8_1 tap_q3 q3_8_1 vss rppd w=0.5u l=104u
xr_q3_8_2 q3_8_1 q3_8_2 vss rppd w=0.5u l=104u
xr_q3_8_3 q3_8_2 q3_8_3 vss rppd w=0.5u l=104u
xr_q3_8_4 q3_8_3 sum_q vss rppd w=0.5u l=104u
xr_q3_9_1 tap_q3 q3_9_1 vss rppd w=0.5u l=104u
xr_q3_9_2 q3_9_1 q3_9_2 vss rppd w=0.5u l=104u
xr_q3_9_3 q3_9_2 q3_9_3 vss rppd w=0.5u l=104u
xr_q3_9_4 q3_9_3 sum_q vss rppd w=0.5u l=104u
xr_q3_10_1 tap_q3 q3_10_1 vss rppd w=0.5u l=104u
xr_q3_10_2 q3_10_1 q3_10_2 vss rppd w=0.5u l=104u
xr_q3_10_3 q3_10_2 q3_10_3 vss rppd w=0.5u l=104u
xr_q3_10_4 q3_10_3 sum_q vss rppd w=0.5u l=104u
xr_q3_11_1 tap_q3 q3_11_1 vss rppd w=0.5u l=104u
xr_q3_11_2 q3_11_1 q3_11_2 vss rppd w=0.5u l=104u
xr_q3_11_3 q3_11_2 q3_11_3 vss rppd w=0.5u l=104u
xr_q3_11_4 q3_11_3 sum_q vss rppd w=0.5u l=104u

* Q4, W1, 10 STRINGS
xr_q4_1_1 tap_q4 q4_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_q4_1_2 q4_1_1 q4_1_2 vss rppd w=0.5u l=104u
xr_q4_1_3 q4_1_2 q4_1_3 vss rppd w=0.5u l=104u
xr_q4_1_4 q4_1_3 sum_q vss rppd w=0.5u l=104u
xr_q4_2_1 tap_q4 q4_2_1 vss rppd w=0.5u l=104u
xr_q4_2_2 q4_2_1 q4_2_2 vss rppd w=0.5u l=104u
xr_q4_2_3 q4_2_2 q4_2_3 vss rppd w=0.5u l=104u
xr_q4_2_4 q4_2_3 sum_q vss rppd w=0.5u l=104u
xr_q4_3_1 tap_q4 q4_3_1 vss rppd w=0.5u l=104u
xr_q4_3_2 q4_3_1 q4_3_2 vss rppd w=0.5u l=104u
xr_q4_3_3 q4_3_2 q4_3_3 vss rppd w=0.5u l=104u
xr_q4_3_4 q4_3_3 sum_q vss rppd w=0.5u l=104u
xr_q4_4_1 tap_q4 q4_4_1 vss rppd w=0.5u l=104u
xr_q4_4_2 q4_4_1 q4_4_2 vss rppd w=0.5u l=104u
xr_q4_4_3 q4_4_2 q4_4_3 vss rppd w=0.5u l=104u
xr_q4_4_4 q4_4_3 sum_q vss rppd w=0.5u l=104u
xr_q4_5_1 tap_q4 q4_5_1 vss rppd w=0.5u l=104u
xr_q4_5_2 q4_5_1 q4_5_2 vss rppd w=0.5u l=104u
xr_q4_5_3 q4_5_2 q4_5_3 vss rppd w=0.5u l=104u
xr_q4_5_4 q4_5_3 sum_q vss rppd w=0.5u l=104u
xr_q4_6_1 tap_q4 q4_6_1 vss rppd w=0.5u l=104u
xr_q4_6_2 q4_6_1 q4_6_2 vss rppd w=0.5u l=104u
xr_q4_6_3 q4_6_2 q4_6_3 vss rppd w=0.5u l=104u
xr_q4_6_4 q4_6_3 sum_q vss rppd w=0.5u l=104u
xr_q4_7_1 tap_q4 q4_7_1 vss rppd w=0.5u l=104u
xr_q4_7_2 q4_7_1 q4_7_2 vss rppd w=0.5u l=104u
xr_q4_7_3 q4_7_2 q4_7_3 vss rppd w=0.5u l=104u
xr_q4_7_4 q4_7_3 sum_q vss rppd w=0.5u l=104u
xr_q4_8_1 tap_q4 q4_8_1 vss rppd w=0.5u l=104u
xr_q4_8_2 q4_8_1 q4_8_2 vss rppd w=0.5u l=104u
xr_q4_8_3 q4_8_2 q4_8_3 vss rppd w=0.5u l=104u
xr_q4_8_4 q4_8_3 sum_q vss rppd w=0.5u l=104u
xr_q4_9_1 tap_q4 q4_9_1 vss rppd w=0.5u l=104u
xr_q4_9_2 q4_9_1 q4_9_2 vss rppd w=0.5u l=104u
xr_q4_9_3 q4_9_2 q4_9_3 vss rppd w=0.5u l=104u
xr_q4_9_4 q4_9_3 sum_q vss rppd w=0.5u l=104u
xr_q4_10_1 tap_q4 q4_10_1 vss rppd w=0.5u l=104u
xr_q4_10_2 q4_10_1 q4_10_2 vss rppd w=0.5u l=104u
xr_q4_10_3 q4_10_2 q4_10_3 vss rppd w=0.5u l=104u
xr_q4_10_4 q4_10_3 sum_q vss rppd w=0.5u l=104u

* Q5, W2, 8 STRINGS
xr_q5_1_1 tap_q5 q5_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_q5_1_2 q5_1_1 q5_1_2 vss rppd w=0.5u l=104u
xr_q5_1_3 q5_1_2 q5_1_3 vss rppd w=0.5u l=104u
xr_q5_1_4 q5_1_3 sum_q vss rppd w=0.5u l=104u
xr_q5_2_1 tap_q5 q5_2_1 vss rppd w=0.5u l=104u
xr_q5_2_2 q5_2_1 q5_2_2 vss rppd w=0.5u l=104u
xr_q5_2_3 q5_2_2 q5_2_3 vss rppd w=0.5u l=104u
xr_q5_2_4 q5_2_3 sum_q vss rppd w=0.5u l=104u
xr_q5_3_1 tap_q5 q5_3_1 vss rppd w=0.5u l=104u
xr_q5_3_2 q5_3_1 q5_3_2 vss rppd w=0.5u l=104u
xr_q5_3_3 q5_3_2 q5_3_3 vss rppd w=0.5u l=104u
xr_q5_3_4 q5_3_3 sum_q vss rppd w=0.5u l=104u
xr_q5_4_1 tap_q5 q5_4_1 vss rppd w=0.5u l=104u
xr_q5_4_2 q5_4_1 q5_4_2 vss rppd w=0.5u l=104u
xr_q5_4_3 q5_4_2 q5_4_3 vss rppd w=0.5u l=104u
xr_q5_4_4 q5_4_3 sum_q vss rppd w=0.5u l=104u
xr_q5_5_1 tap_q5 q5_5_1 vss rppd w=0.5u l=104u
xr_q5_5_2 q5_5_1 q5_5_2 vss rppd w=0.5u l=104u
xr_q5_5_3 q5_5_2 q5_5_3 vss rppd w=0.5u l=104u
xr_q5_5_4 q5_5_3 sum_q vss rppd w=0.5u l=104u
xr_q5_6_1 tap_q5 q5_6_1 vss rppd w=0.5u l=104u
xr_q5_6_2 q5_6_1 q5_6_2 vss rppd w=0.5u l=104u
xr_q5_6_3 q5_6_2 q5_6_3 vss rppd w=0.5u l=104u
xr_q5_6_4 q5_6_3 sum_q vss rppd w=0.5u l=104u
xr_q5_7_1 tap_q5 q5_7_1 vss rppd w=0.5u l=104u
xr_q5_7_2 q5_7_1 q5_7_2 vss rppd w=0.5u l=104u
xr_q5_7_3 q5_7_2 q5_7_3 vss rppd w=0.5u l=104u
xr_q5_7_4 q5_7_3 sum_q vss rppd w=0.5u l=104u
xr_q5_8_1 tap_q5 q5_8_1 vss rppd w=0.5u l=104u
xr_q5_8_2 q5_8_1 q5_8_2 vss rppd w=0.5u l=104u
xr_q5_8_3 q5_8_2 q5_8_3 vss rppd w=0.5u l=104u
xr_q5_8_4 q5_8_3 sum_q vss rppd w=0.5u l=104u

* Q6, W3, 4 STRINGS
xr_q6_1_1 tap_q6 q6_1_1 vss rppd w=0.5u l=104u  $ same unit
xr_q6_1_2 q6_1_1 q6_1_2 vss rppd w=0.5u l=104u
xr_q6_1_3 q6_1_2 q6_1_3 vss rppd w=0.5u l=104u
xr_q6_1_4 q6_1_3 sum_q vss rppd w=0.5u l=104u
xr_q6_2_1 tap_q6 q6_2_1 vss rppd w=0.5u l=104u
xr_q6_2_2 q6_2_1 q6_2_2 vss rppd w=0.5u l=104u
xr_q6_2_3 q6_2_2 q6_2_3 vss rppd w=0.5u l=104u
xr_q6_2_4 q6_2_3 sum_q vss rppd w=0.5u l=104u
xr_q6_3_1 tap_q6 q6_3_1 vss rppd w=0.5u l=104u
xr_q6_3_2 q6_3_1 q6_3_2 vss rppd w=0.5u l=104u
xr_q6_3_3 q6_3_2 q6_3_3 vss rppd w=0.5u l=104u
xr_q6_3_4 q6_3_3 sum_q vss rppd w=0.5u l=104u
xr_q6_4_1 tap_q6 q6_4_1 vss rppd w=0.5u l=104u
xr_q6_4_2 q6_4_1 q6_4_2 vss rppd w=0.5u l=104u
xr_q6_4_3 q6_4_2 q6_4_3 vss rppd w=0.5u l=104u
xr_q6_4_4 q6_4_3 sum_q vss rppd w=0.5u l=104u

.ends summer_array
