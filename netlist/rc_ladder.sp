.subckt rc_ladder in out trim0 trim1 trim2 trim3 fast_c0 fast_c1 fast_c2 vss

* Every bank is a fixed part and four trim units of 1, 2, 4 and 8 LSB, one LSB being 0.031
* of what the bank adds to its node, so one trim code scales every point alike. A unit
* of an added bank hangs from that bank's plate and needs the bank and its trim bit on.
* The bottom-plate and keeper-well loads below are estimates until the ladder is drawn.

* An open bank's bottom plate is tied to its top plate by a PMOS keeper. Left floating, it
* self-biases until its negative peaks turn the NMOS switch on, which gave -74 dBc of HD2 at code 0.

* SERIES RESISTOR
xra in n1 vss rppd w=1u l=11.4u  $ 3 kOhm, so the strings' 0.6 pF on the sum node forms a pole near 150 MHz

* FIRST NODE (3.22 PF AT 1 MHZ)
* 10 MHz base
xc1base n1 vss cap_cmim w=6.69u l=6.69u  $ fixed part
xc1base0 n1 b1base0 cap_cmim w=3.09u l=3.09u  $ trim LSB, 0.031 of the node at the base point
xc1base1 n1 b1base1 cap_cmim w=4.36u l=4.36u
xc1base2 n1 b1base2 cap_cmim w=6.19u l=6.19u
xc1base3 n1 b1base3 cap_cmim w=8.78u l=8.78u
xm1base0 b1base0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 0.19 ns
xm1base1 b1base1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1base2 b1base2 trim2 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xm1base3 b1base3 trim3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
xk1base0 b1base0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ holds an open plate at its top plate
xk1base1 b1base1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1base2 b1base2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1base3 b1base3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1base0 b1base0 vss cparasitic c=0.2f  $ bottom plate to substrate, estimated
xcp1base1 b1base1 vss cparasitic c=0.4f
xcp1base2 b1base2 vss cparasitic c=0.9f
xcp1base3 b1base3 vss cparasitic c=1.8f
* 5 MHz bank
xc1a n1 b1a cap_cmim w=15.41u l=15.41u  $ fixed part of the bank
xm1a b1a fast_c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk1a b1a fast_c0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1a b1a vss cparasitic c=4.3f
xc1a0 n1 b1a0 cap_cmim w=2.59u l=2.59u  $ trim LSB, 0.031 of what the bank adds
xc1a1 n1 b1a1 cap_cmim w=3.64u l=3.64u
xc1a2 n1 b1a2 cap_cmim w=5.13u l=5.13u
xc1a3 n1 b1a3 cap_cmim w=7.26u l=7.26u
xm1a0 b1a0 trim0 b1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 0.38 ns
xm1a1 b1a1 trim1 b1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1a2 b1a2 trim2 b1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1a3 b1a3 trim3 b1a vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xk1a0 b1a0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1a1 b1a1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1a2 b1a2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1a3 b1a3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1a0 b1a0 vss cparasitic c=0.1f
xcp1a1 b1a1 vss cparasitic c=0.2f
xcp1a2 b1a2 vss cparasitic c=0.5f
xcp1a3 b1a3 vss cparasitic c=1.0f
* 2 MHz bank
xc1b n1 b1b cap_cmim w=23.10u l=23.10u  $ fixed part of the bank
xm1b b1b fast_c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk1b b1b fast_c1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1b b1b vss cparasitic c=7.4f
xc1b0 n1 b1b0 cap_cmim w=3.83u l=3.83u  $ trim LSB, 0.031 of what the bank adds
xc1b1 n1 b1b1 cap_cmim w=5.40u l=5.40u
xc1b2 n1 b1b2 cap_cmim w=7.63u l=7.63u
xc1b3 n1 b1b3 cap_cmim w=10.80u l=10.80u
xm1b0 b1b0 trim0 b1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 0.95 ns
xm1b1 b1b1 trim1 b1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1b2 b1b2 trim2 b1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1b3 b1b3 trim3 b1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk1b0 b1b0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1b1 b1b1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1b2 b1b2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1b3 b1b3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1b0 b1b0 vss cparasitic c=0.2f
xcp1b1 b1b1 vss cparasitic c=0.4f
xcp1b2 b1b2 vss cparasitic c=0.8f
xcp1b3 b1b3 vss cparasitic c=1.6f
* 1 MHz bank
xc1c n1 b1c cap_cmim w=29.14u l=29.14u  $ fixed part of the bank
xm1c b1c fast_c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk1c b1c fast_c2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1c b1c vss cparasitic c=10.0f
xc1c0 n1 b1c0 cap_cmim w=5.70u l=5.70u  $ trim LSB, 0.031 of what the bank adds
xc1c1 n1 b1c1 cap_cmim w=8.06u l=8.06u
xc1c2 n1 b1c2 cap_cmim w=11.41u l=11.41u
xc1c3 n1 b1c3 cap_cmim w=16.15u l=16.15u
xm1c0 b1c0 trim0 b1c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 1.91 ns
xm1c1 b1c1 trim1 b1c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1c2 b1c2 trim2 b1c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1c3 b1c3 trim3 b1c vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.136p as=0.136p pd=1.48u ps=1.48u
xk1c0 b1c0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1c1 b1c1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1c2 b1c2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1c3 b1c3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1c0 b1c0 vss cparasitic c=0.4f
xcp1c1 b1c1 vss cparasitic c=0.8f
xcp1c2 b1c2 vss cparasitic c=1.5f
xcp1c3 b1c3 vss cparasitic c=3.1f

* R2
xr2a n1 n2a vss rppd w=1u l=11.4u  $ same 3 kOhm unit, two in series
xr2b n2a n2 vss rppd w=1u l=11.4u

* SECOND NODE (2.03 PF AT 1 MHZ)
* 10 MHz base
xc2base n2 vss cap_cmim w=4.47u l=4.47u  $ fixed part
xc2base0 n2 b2base0 cap_cmim w=2.46u l=2.46u  $ trim LSB, 0.031 of the node at the base point
xc2base1 n2 b2base1 cap_cmim w=3.47u l=3.47u
xc2base2 n2 b2base2 cap_cmim w=4.91u l=4.91u
xc2base3 n2 b2base3 cap_cmim w=6.97u l=6.97u
xm2base0 b2base0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 0.19 ns
xm2base1 b2base1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2base2 b2base2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2base3 b2base3 trim3 vss vss sg13_lv_nmos w=0.7u l=0.13u ng=1 ad=0.238p as=0.238p pd=2.08u ps=2.08u
xk2base0 b2base0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2base1 b2base1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2base2 b2base2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2base3 b2base3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2base0 b2base0 vss cparasitic c=0.2f
xcp2base1 b2base1 vss cparasitic c=0.3f
xcp2base2 b2base2 vss cparasitic c=0.7f
xcp2base3 b2base3 vss cparasitic c=1.4f
* 5 MHz bank
xc2a n2 b2a cap_cmim w=12.23u l=12.23u  $ fixed part of the bank
xm2a b2a fast_c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk2a b2a fast_c0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2a b2a vss cparasitic c=3.2f
xc2a0 n2 b2a0 cap_cmim w=2.08u l=2.08u  $ trim LSB, 0.031 of what the bank adds
xc2a1 n2 b2a1 cap_cmim w=2.90u l=2.90u
xc2a2 n2 b2a2 cap_cmim w=4.08u l=4.08u
xc2a3 n2 b2a3 cap_cmim w=5.76u l=5.76u
xm2a0 b2a0 trim0 b2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 0.38 ns
xm2a1 b2a1 trim1 b2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2a2 b2a2 trim2 b2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2a3 b2a3 trim3 b2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2a0 b2a0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2a1 b2a1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2a2 b2a2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2a3 b2a3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2a0 b2a0 vss cparasitic c=0.1f
xcp2a1 b2a1 vss cparasitic c=0.2f
xcp2a2 b2a2 vss cparasitic c=0.4f
xcp2a3 b2a3 vss cparasitic c=0.7f
* 2 MHz bank
xc2b n2 b2b cap_cmim w=18.33u l=18.33u  $ fixed part of the bank
xm2b b2b fast_c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk2b b2b fast_c1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2b b2b vss cparasitic c=5.4f
xc2b0 n2 b2b0 cap_cmim w=3.05u l=3.05u  $ trim LSB, 0.031 of what the bank adds
xc2b1 n2 b2b1 cap_cmim w=4.29u l=4.29u
xc2b2 n2 b2b2 cap_cmim w=6.06u l=6.06u
xc2b3 n2 b2b3 cap_cmim w=8.57u l=8.57u
xm2b0 b2b0 trim0 b2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 0.95 ns
xm2b1 b2b1 trim1 b2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2b2 b2b2 trim2 b2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2b3 b2b3 trim3 b2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2b0 b2b0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2b1 b2b1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2b2 b2b2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2b3 b2b3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2b0 b2b0 vss cparasitic c=0.1f
xcp2b1 b2b1 vss cparasitic c=0.3f
xcp2b2 b2b2 vss cparasitic c=0.6f
xcp2b3 b2b3 vss cparasitic c=1.2f
* 1 MHz bank
xc2c n2 b2c cap_cmim w=23.12u l=23.12u  $ fixed part of the bank
xm2c b2c fast_c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk2c b2c fast_c2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2c b2c vss cparasitic c=7.1f
xc2c0 n2 b2c0 cap_cmim w=4.53u l=4.53u  $ trim LSB, 0.031 of what the bank adds
xc2c1 n2 b2c1 cap_cmim w=6.40u l=6.40u
xc2c2 n2 b2c2 cap_cmim w=9.05u l=9.05u
xc2c3 n2 b2c3 cap_cmim w=12.81u l=12.81u
xm2c0 b2c0 trim0 b2c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 1.91 ns
xm2c1 b2c1 trim1 b2c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2c2 b2c2 trim2 b2c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2c3 b2c3 trim3 b2c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2c0 b2c0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2c1 b2c1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2c2 b2c2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2c3 b2c3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2c0 b2c0 vss cparasitic c=0.3f
xcp2c1 b2c1 vss cparasitic c=0.5f
xcp2c2 b2c2 vss cparasitic c=1.1f
xcp2c3 b2c3 vss cparasitic c=2.2f

* R3
xr3a n2 n3a vss rppd w=1u l=11.4u  $ same unit, seven in series
xr3b n3a n3b vss rppd w=1u l=11.4u
xr3c n3b n3c vss rppd w=1u l=11.4u
xr3d n3c n3d vss rppd w=1u l=11.4u
xr3e n3d n3e vss rppd w=1u l=11.4u
xr3f n3e n3f vss rppd w=1u l=11.4u
xr3g n3f out vss rppd w=1u l=11.4u

* OUTPUT NODE (1.85 PF AT 1 MHZ)
* 10 MHz base
xc3base out vss cap_cmim w=3.76u l=3.76u  $ fixed part
xc3base0 out b3base0 cap_cmim w=2.35u l=2.35u  $ trim LSB, 0.031 of the node at the base point
xc3base1 out b3base1 cap_cmim w=3.31u l=3.31u
xc3base2 out b3base2 cap_cmim w=4.68u l=4.68u
xc3base3 out b3base3 cap_cmim w=6.65u l=6.65u
xm3base0 b3base0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 0.19 ns
xm3base1 b3base1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3base2 b3base2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3base3 b3base3 trim3 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.204p as=0.204p pd=1.88u ps=1.88u
xk3base0 b3base0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3base1 b3base1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3base2 b3base2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3base3 b3base3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3base0 b3base0 vss cparasitic c=0.2f
xcp3base1 b3base1 vss cparasitic c=0.3f
xcp3base2 b3base2 vss cparasitic c=0.7f
xcp3base3 b3base3 vss cparasitic c=1.4f
* 5 MHz bank
xc3a out b3a cap_cmim w=11.67u l=11.67u  $ fixed part of the bank
xm3a b3a fast_c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk3a b3a fast_c0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3a b3a vss cparasitic c=3.1f
xc3a0 out b3a0 cap_cmim w=1.99u l=1.99u  $ trim LSB, 0.031 of what the bank adds
xc3a1 out b3a1 cap_cmim w=2.77u l=2.77u
xc3a2 out b3a2 cap_cmim w=3.90u l=3.90u
xc3a3 out b3a3 cap_cmim w=5.50u l=5.50u
xm3a0 b3a0 trim0 b3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 0.38 ns
xm3a1 b3a1 trim1 b3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3a2 b3a2 trim2 b3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3a3 b3a3 trim3 b3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk3a0 b3a0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3a1 b3a1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3a2 b3a2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3a3 b3a3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3a0 b3a0 vss cparasitic c=0.1f
xcp3a1 b3a1 vss cparasitic c=0.2f
xcp3a2 b3a2 vss cparasitic c=0.3f
xcp3a3 b3a3 vss cparasitic c=0.7f
* 2 MHz bank
xc3b out b3b cap_cmim w=17.49u l=17.49u  $ fixed part of the bank
xm3b b3b fast_c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk3b b3b fast_c1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3b b3b vss cparasitic c=5.1f
xc3b0 out b3b0 cap_cmim w=2.91u l=2.91u  $ trim LSB, 0.031 of what the bank adds
xc3b1 out b3b1 cap_cmim w=4.10u l=4.10u
xc3b2 out b3b2 cap_cmim w=5.78u l=5.78u
xc3b3 out b3b3 cap_cmim w=8.18u l=8.18u
xm3b0 b3b0 trim0 b3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 0.95 ns
xm3b1 b3b1 trim1 b3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3b2 b3b2 trim2 b3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3b3 b3b3 trim3 b3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk3b0 b3b0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3b1 b3b1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3b2 b3b2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3b3 b3b3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3b0 b3b0 vss cparasitic c=0.1f
xcp3b1 b3b1 vss cparasitic c=0.3f
xcp3b2 b3b2 vss cparasitic c=0.6f
xcp3b3 b3b3 vss cparasitic c=1.1f
* 1 MHz bank
xc3c out b3c cap_cmim w=22.06u l=22.06u  $ fixed part of the bank
xm3c b3c fast_c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk3c b3c fast_c2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3c b3c vss cparasitic c=6.7f
xc3c0 out b3c0 cap_cmim w=4.32u l=4.32u  $ trim LSB, 0.031 of what the bank adds
xc3c1 out b3c1 cap_cmim w=6.11u l=6.11u
xc3c2 out b3c2 cap_cmim w=8.64u l=8.64u
xc3c3 out b3c3 cap_cmim w=12.22u l=12.22u
xm3c0 b3c0 trim0 b3c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 1.91 ns
xm3c1 b3c1 trim1 b3c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3c2 b3c2 trim2 b3c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3c3 b3c3 trim3 b3c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk3c0 b3c0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3c1 b3c1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3c2 b3c2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3c3 b3c3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3c0 b3c0 vss cparasitic c=0.3f
xcp3c1 b3c1 vss cparasitic c=0.5f
xcp3c2 b3c2 vss cparasitic c=1.0f
xcp3c3 b3c3 vss cparasitic c=2.0f

* WIRE LOADS AND KEEPER WELLS (ESTIMATED)
xcw_in in vss cparasitic c=5f
xcw_n1 n1 vss cparasitic c=15f
xcn_n1 n1 vss cparasitic c=11.4f
xcw_n2 n2 vss cparasitic c=10f
xcn_n2 n2 vss cparasitic c=11.4f
xcw_out out vss cparasitic c=10f
xcn_out out vss cparasitic c=11.4f

.ends rc_ladder
