.subckt rc_ladder_scaled in out trim0 trim1 trim2 trim3 slow_on slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 vss

* Every bank is a fixed part and four trim units of 1, 2, 4 and 8 LSB, one LSB being 0.031
* of what the bank adds to its node, so one trim code scales every point alike. A unit
* of an added bank hangs from that bank's plate and needs the bank and its trim bit on.
* The bottom-plate and keeper-well loads below are estimates until the ladder is drawn.

* An open bank's bottom plate is tied to its top plate by a PMOS keeper. Left floating, it
* self-biases until its negative peaks turn the NMOS switch on, which gave -74 dBc of HD2 at code 0.

* At 500 kHz about half of each node is the open banks' estimated bottom plates, so that
* point moves with the drawn ladder more than any other.

* R1
xr1 in n1 vss rppd w=0.5u l=68.14u  $ 34.7 kOhm, nine times the summer's 3.86 kOhm

* FIRST NODE (23.41 PF AT 10 KHZ)
* 500 kHz base
xc1base n1 b1base cap_cmim w=7.16u l=7.16u  $ fixed part
xm1base b1base slow_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ base off at 1 to 10 MHz, so the idle ladder holds no charge to settle
xk1base b1base slow_on n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1base b1base vss cparasitic c=1f
xc1base0 n1 b1base0 cap_cmim w=3.07u l=3.07u  $ trim LSB, 0.031 of the node at the base point
xc1base1 n1 b1base1 cap_cmim w=4.34u l=4.34u
xc1base2 n1 b1base2 cap_cmim w=6.15u l=6.15u
xc1base3 n1 b1base3 cap_cmim w=8.70u l=8.70u
xm1base0 b1base0 trim0 b1base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 3.82 ns
xm1base1 b1base1 trim1 b1base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1base2 b1base2 trim2 b1base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1base3 b1base3 trim3 b1base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk1base0 b1base0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ holds an open plate at its top plate
xk1base1 b1base1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1base2 b1base2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1base3 b1base3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1base0 b1base0 vss cparasitic c=0.2f  $ bottom plate to substrate, estimated
xcp1base1 b1base1 vss cparasitic c=0.4f
xcp1base2 b1base2 vss cparasitic c=0.9f
xcp1base3 b1base3 vss cparasitic c=1.7f
* 200 kHz bank
xc1a n1 b1a cap_cmim w=19.28u l=19.28u  $ fixed part of the bank
xm1a b1a slow_c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk1a b1a slow_c0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1a b1a vss cparasitic c=5.5f
xc1a0 n1 b1a0 cap_cmim w=3.78u l=3.78u  $ trim LSB, 0.031 of what the bank adds
xc1a1 n1 b1a1 cap_cmim w=5.34u l=5.34u
xc1a2 n1 b1a2 cap_cmim w=7.55u l=7.55u
xc1a3 n1 b1a3 cap_cmim w=10.68u l=10.68u
xm1a0 b1a0 trim0 b1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 9.55 ns
xm1a1 b1a1 trim1 b1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1a2 b1a2 trim2 b1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1a3 b1a3 trim3 b1a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk1a0 b1a0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1a1 b1a1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1a2 b1a2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1a3 b1a3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1a0 b1a0 vss cparasitic c=0.2f
xcp1a1 b1a1 vss cparasitic c=0.4f
xcp1a2 b1a2 vss cparasitic c=0.9f
xcp1a3 b1a3 vss cparasitic c=1.7f
* 100 kHz bank
xc1b n1 b1b cap_cmim w=24.87u l=24.87u  $ fixed part of the bank
xm1b b1b slow_c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk1b b1b slow_c1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1b b1b vss cparasitic c=7.9f
xc1b0 n1 b1b0 cap_cmim w=4.89u l=4.89u  $ trim LSB, 0.031 of what the bank adds
xc1b1 n1 b1b1 cap_cmim w=6.91u l=6.91u
xc1b2 n1 b1b2 cap_cmim w=9.78u l=9.78u
xc1b3 n1 b1b3 cap_cmim w=13.84u l=13.84u
xm1b0 b1b0 trim0 b1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 19.10 ns
xm1b1 b1b1 trim1 b1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1b2 b1b2 trim2 b1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1b3 b1b3 trim3 b1b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk1b0 b1b0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1b1 b1b1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1b2 b1b2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1b3 b1b3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1b0 b1b0 vss cparasitic c=0.3f
xcp1b1 b1b1 vss cparasitic c=0.6f
xcp1b2 b1b2 vss cparasitic c=1.2f
xcp1b3 b1b3 vss cparasitic c=2.4f
* 50 kHz bank
xc1c n1 b1c cap_cmim w=35.14u l=35.14u  $ fixed part of the bank
xm1c b1c slow_c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk1c b1c slow_c2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1c b1c vss cparasitic c=13.2f
xc1c0 n1 b1c0 cap_cmim w=6.91u l=6.91u  $ trim LSB, 0.031 of what the bank adds
xc1c1 n1 b1c1 cap_cmim w=9.78u l=9.78u
xc1c2 n1 b1c2 cap_cmim w=13.83u l=13.83u
xc1c3 n1 b1c3 cap_cmim w=19.58u l=19.58u
xm1c0 b1c0 trim0 b1c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 38.20 ns
xm1c1 b1c1 trim1 b1c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1c2 b1c2 trim2 b1c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1c3 b1c3 trim3 b1c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk1c0 b1c0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1c1 b1c1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1c2 b1c2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1c3 b1c3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1c0 b1c0 vss cparasitic c=0.5f
xcp1c1 b1c1 vss cparasitic c=1.0f
xcp1c2 b1c2 vss cparasitic c=2.1f
xcp1c3 b1c3 vss cparasitic c=4.1f
* 20 kHz bank
xc1d n1 b1d cap_cmim w=60.82u l=60.82u  $ fixed part of the bank
xm1d b1d slow_c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk1d b1d slow_c3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1d b1d vss cparasitic c=32.2f
xc1d0 n1 b1d0 cap_cmim w=11.96u l=11.96u  $ trim LSB, 0.031 of what the bank adds
xc1d1 n1 b1d1 cap_cmim w=16.92u l=16.92u
xc1d2 n1 b1d2 cap_cmim w=23.95u l=23.95u
xc1d3 n1 b1d3 cap_cmim w=33.88u l=33.88u
xm1d0 b1d0 trim0 b1d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 95.49 ns
xm1d1 b1d1 trim1 b1d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1d2 b1d2 trim2 b1d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1d3 b1d3 trim3 b1d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk1d0 b1d0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1d1 b1d1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1d2 b1d2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1d3 b1d3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1d0 b1d0 vss cparasitic c=1.2f
xcp1d1 b1d1 vss cparasitic c=2.5f
xcp1d2 b1d2 vss cparasitic c=5.0f
xcp1d3 b1d3 vss cparasitic c=10.0f
* 10 kHz bank
xc1ea n1 b1e cap_cmim w=55.55u l=55.55u  $ fixed part of the bank
xc1eb n1 b1e cap_cmim w=55.55u l=55.55u
xm1e b1e slow_c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk1e b1e slow_c4 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1e b1e vss cparasitic c=50.0f
xc1e0 n1 b1e0 cap_cmim w=15.46u l=15.46u  $ trim LSB, 0.031 of what the bank adds
xc1e1 n1 b1e1 cap_cmim w=21.88u l=21.88u
xc1e2 n1 b1e2 cap_cmim w=30.95u l=30.95u
xc1e3 n1 b1e3 cap_cmim w=43.79u l=43.79u
xm1e0 b1e0 trim0 b1e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 190.99 ns
xm1e1 b1e1 trim1 b1e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1e2 b1e2 trim2 b1e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm1e3 b1e3 trim3 b1e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk1e0 b1e0 trim0 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1e1 b1e1 trim1 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1e2 b1e2 trim2 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1e3 b1e3 trim3 n1 n1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp1e0 b1e0 vss cparasitic c=1.9f
xcp1e1 b1e1 vss cparasitic c=3.9f
xcp1e2 b1e2 vss cparasitic c=7.8f
xcp1e3 b1e3 vss cparasitic c=15.5f

* R2
xr2 n1 n2 vss rppd w=0.5u l=122.8u  $ 62.5 kOhm unit

* SECOND NODE (30.60 PF AT 10 KHZ)
* 500 kHz base
xc2base n2 b2base cap_cmim w=9.45u l=9.45u  $ fixed part
xm2base b2base slow_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ base off at 1 to 10 MHz, so the idle ladder holds no charge to settle
xk2base b2base slow_on n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2base b2base vss cparasitic c=1f
xc2base0 n2 b2base0 cap_cmim w=3.51u l=3.51u  $ trim LSB, 0.031 of the node at the base point
xc2base1 n2 b2base1 cap_cmim w=4.96u l=4.96u
xc2base2 n2 b2base2 cap_cmim w=7.02u l=7.02u
xc2base3 n2 b2base3 cap_cmim w=9.95u l=9.95u
xm2base0 b2base0 trim0 b2base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 3.82 ns
xm2base1 b2base1 trim1 b2base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2base2 b2base2 trim2 b2base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2base3 b2base3 trim3 b2base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2base0 b2base0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2base1 b2base1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2base2 b2base2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2base3 b2base3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2base0 b2base0 vss cparasitic c=0.2f
xcp2base1 b2base1 vss cparasitic c=0.5f
xcp2base2 b2base2 vss cparasitic c=1.0f
xcp2base3 b2base3 vss cparasitic c=1.9f
* 200 kHz bank
xc2a n2 b2a cap_cmim w=22.04u l=22.04u  $ fixed part of the bank
xm2a b2a slow_c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk2a b2a slow_c0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2a b2a vss cparasitic c=6.7f
xc2a0 n2 b2a0 cap_cmim w=4.32u l=4.32u  $ trim LSB, 0.031 of what the bank adds
xc2a1 n2 b2a1 cap_cmim w=6.10u l=6.10u
xc2a2 n2 b2a2 cap_cmim w=8.63u l=8.63u
xc2a3 n2 b2a3 cap_cmim w=12.21u l=12.21u
xm2a0 b2a0 trim0 b2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 9.55 ns
xm2a1 b2a1 trim1 b2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2a2 b2a2 trim2 b2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2a3 b2a3 trim3 b2a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2a0 b2a0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2a1 b2a1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2a2 b2a2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2a3 b2a3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2a0 b2a0 vss cparasitic c=0.3f
xcp2a1 b2a1 vss cparasitic c=0.5f
xcp2a2 b2a2 vss cparasitic c=1.0f
xcp2a3 b2a3 vss cparasitic c=2.0f
* 100 kHz bank
xc2b n2 b2b cap_cmim w=28.43u l=28.43u  $ fixed part of the bank
xm2b b2b slow_c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk2b b2b slow_c1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2b b2b vss cparasitic c=9.6f
xc2b0 n2 b2b0 cap_cmim w=5.59u l=5.59u  $ trim LSB, 0.031 of what the bank adds
xc2b1 n2 b2b1 cap_cmim w=7.90u l=7.90u
xc2b2 n2 b2b2 cap_cmim w=11.18u l=11.18u
xc2b3 n2 b2b3 cap_cmim w=15.83u l=15.83u
xm2b0 b2b0 trim0 b2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 19.10 ns
xm2b1 b2b1 trim1 b2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2b2 b2b2 trim2 b2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2b3 b2b3 trim3 b2b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2b0 b2b0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2b1 b2b1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2b2 b2b2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2b3 b2b3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2b0 b2b0 vss cparasitic c=0.4f
xcp2b1 b2b1 vss cparasitic c=0.7f
xcp2b2 b2b2 vss cparasitic c=1.5f
xcp2b3 b2b3 vss cparasitic c=3.0f
* 50 kHz bank
xc2c n2 b2c cap_cmim w=40.18u l=40.18u  $ fixed part of the bank
xm2c b2c slow_c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk2c b2c slow_c2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2c b2c vss cparasitic c=16.3f
xc2c0 n2 b2c0 cap_cmim w=7.90u l=7.90u  $ trim LSB, 0.031 of what the bank adds
xc2c1 n2 b2c1 cap_cmim w=11.18u l=11.18u
xc2c2 n2 b2c2 cap_cmim w=15.82u l=15.82u
xc2c3 n2 b2c3 cap_cmim w=22.38u l=22.38u
xm2c0 b2c0 trim0 b2c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 38.20 ns
xm2c1 b2c1 trim1 b2c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2c2 b2c2 trim2 b2c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2c3 b2c3 trim3 b2c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2c0 b2c0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2c1 b2c1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2c2 b2c2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2c3 b2c3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2c0 b2c0 vss cparasitic c=0.6f
xcp2c1 b2c1 vss cparasitic c=1.3f
xcp2c2 b2c2 vss cparasitic c=2.5f
xcp2c3 b2c3 vss cparasitic c=5.1f
* 20 kHz bank
xc2d n2 b2d cap_cmim w=69.54u l=69.54u  $ fixed part of the bank
xm2d b2d slow_c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk2d b2d slow_c3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2d b2d vss cparasitic c=40.5f
xc2d0 n2 b2d0 cap_cmim w=13.68u l=13.68u  $ trim LSB, 0.031 of what the bank adds
xc2d1 n2 b2d1 cap_cmim w=19.35u l=19.35u
xc2d2 n2 b2d2 cap_cmim w=27.38u l=27.38u
xc2d3 n2 b2d3 cap_cmim w=38.74u l=38.74u
xm2d0 b2d0 trim0 b2d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 95.49 ns
xm2d1 b2d1 trim1 b2d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2d2 b2d2 trim2 b2d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2d3 b2d3 trim3 b2d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2d0 b2d0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2d1 b2d1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2d2 b2d2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2d3 b2d3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2d0 b2d0 vss cparasitic c=1.6f
xcp2d1 b2d1 vss cparasitic c=3.1f
xcp2d2 b2d2 vss cparasitic c=6.3f
xcp2d3 b2d3 vss cparasitic c=12.6f
* 10 kHz bank
xc2ea n2 b2e cap_cmim w=63.51u l=63.51u  $ fixed part of the bank
xc2eb n2 b2e cap_cmim w=63.51u l=63.51u
xm2e b2e slow_c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk2e b2e slow_c4 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2e b2e vss cparasitic c=63.3f
xc2e0 n2 b2e0 cap_cmim w=17.68u l=17.68u  $ trim LSB, 0.031 of what the bank adds
xc2e1 n2 b2e1 cap_cmim w=25.02u l=25.02u
xc2e2 n2 b2e2 cap_cmim w=35.39u l=35.39u
xc2e3 n2 b2e3 cap_cmim w=50.07u l=50.07u
xm2e0 b2e0 trim0 b2e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 190.99 ns
xm2e1 b2e1 trim1 b2e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2e2 b2e2 trim2 b2e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm2e3 b2e3 trim3 b2e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk2e0 b2e0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2e1 b2e1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2e2 b2e2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2e3 b2e3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp2e0 b2e0 vss cparasitic c=2.5f
xcp2e1 b2e1 vss cparasitic c=4.9f
xcp2e2 b2e2 vss cparasitic c=9.8f
xcp2e3 b2e3 vss cparasitic c=19.7f

* R3
xr3a n2 n3a vss rppd w=0.5u l=122.8u  $ same unit, three in series
xr3b n3a n3b vss rppd w=0.5u l=122.8u
xr3c n3b out vss rppd w=0.5u l=122.8u

* OUTPUT NODE (25.53 PF AT 10 KHZ)
* 500 kHz base
xc3base out b3base cap_cmim w=6.97u l=6.97u  $ fixed part
xm3base b3base slow_on vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ base off at 1 to 10 MHz, so the idle ladder holds no charge to settle
xk3base b3base slow_on out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3base b3base vss cparasitic c=1f
xc3base0 out b3base0 cap_cmim w=3.21u l=3.21u  $ trim LSB, 0.031 of the node at the base point
xc3base1 out b3base1 cap_cmim w=4.53u l=4.53u
xc3base2 out b3base2 cap_cmim w=6.42u l=6.42u
xc3base3 out b3base3 cap_cmim w=9.09u l=9.09u
xm3base0 b3base0 trim0 b3base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 3.82 ns
xm3base1 b3base1 trim1 b3base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3base2 b3base2 trim2 b3base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3base3 b3base3 trim3 b3base vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk3base0 b3base0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3base1 b3base1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3base2 b3base2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3base3 b3base3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3base0 b3base0 vss cparasitic c=0.2f
xcp3base1 b3base1 vss cparasitic c=0.5f
xcp3base2 b3base2 vss cparasitic c=0.9f
xcp3base3 b3base3 vss cparasitic c=1.8f
* 200 kHz bank
xc3a out b3a cap_cmim w=20.14u l=20.14u  $ fixed part of the bank
xm3a b3a slow_c0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk3a b3a slow_c0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3a b3a vss cparasitic c=5.9f
xc3a0 out b3a0 cap_cmim w=3.95u l=3.95u  $ trim LSB, 0.031 of what the bank adds
xc3a1 out b3a1 cap_cmim w=5.58u l=5.58u
xc3a2 out b3a2 cap_cmim w=7.88u l=7.88u
xc3a3 out b3a3 cap_cmim w=11.15u l=11.15u
xm3a0 b3a0 trim0 b3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 9.55 ns
xm3a1 b3a1 trim1 b3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3a2 b3a2 trim2 b3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3a3 b3a3 trim3 b3a vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk3a0 b3a0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3a1 b3a1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3a2 b3a2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3a3 b3a3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3a0 b3a0 vss cparasitic c=0.2f
xcp3a1 b3a1 vss cparasitic c=0.5f
xcp3a2 b3a2 vss cparasitic c=0.9f
xcp3a3 b3a3 vss cparasitic c=1.8f
* 100 kHz bank
xc3b out b3b cap_cmim w=25.97u l=25.97u  $ fixed part of the bank
xm3b b3b slow_c1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk3b b3b slow_c1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3b b3b vss cparasitic c=8.4f
xc3b0 out b3b0 cap_cmim w=5.11u l=5.11u  $ trim LSB, 0.031 of what the bank adds
xc3b1 out b3b1 cap_cmim w=7.22u l=7.22u
xc3b2 out b3b2 cap_cmim w=10.22u l=10.22u
xc3b3 out b3b3 cap_cmim w=14.46u l=14.46u
xm3b0 b3b0 trim0 b3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 19.10 ns
xm3b1 b3b1 trim1 b3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3b2 b3b2 trim2 b3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3b3 b3b3 trim3 b3b vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk3b0 b3b0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3b1 b3b1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3b2 b3b2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3b3 b3b3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3b0 b3b0 vss cparasitic c=0.3f
xcp3b1 b3b1 vss cparasitic c=0.7f
xcp3b2 b3b2 vss cparasitic c=1.3f
xcp3b3 b3b3 vss cparasitic c=2.6f
* 50 kHz bank
xc3c out b3c cap_cmim w=36.70u l=36.70u  $ fixed part of the bank
xm3c b3c slow_c2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk3c b3c slow_c2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3c b3c vss cparasitic c=14.2f
xc3c0 out b3c0 cap_cmim w=7.22u l=7.22u  $ trim LSB, 0.031 of what the bank adds
xc3c1 out b3c1 cap_cmim w=10.21u l=10.21u
xc3c2 out b3c2 cap_cmim w=14.45u l=14.45u
xc3c3 out b3c3 cap_cmim w=20.45u l=20.45u
xm3c0 b3c0 trim0 b3c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 38.20 ns
xm3c1 b3c1 trim1 b3c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3c2 b3c2 trim2 b3c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3c3 b3c3 trim3 b3c vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk3c0 b3c0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3c1 b3c1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3c2 b3c2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3c3 b3c3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3c0 b3c0 vss cparasitic c=0.5f
xcp3c1 b3c1 vss cparasitic c=1.1f
xcp3c2 b3c2 vss cparasitic c=2.2f
xcp3c3 b3c3 vss cparasitic c=4.4f
* 20 kHz bank
xc3d out b3d cap_cmim w=63.53u l=63.53u  $ fixed part of the bank
xm3d b3d slow_c3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk3d b3d slow_c3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3d b3d vss cparasitic c=34.7f
xc3d0 out b3d0 cap_cmim w=12.49u l=12.49u  $ trim LSB, 0.031 of what the bank adds
xc3d1 out b3d1 cap_cmim w=17.68u l=17.68u
xc3d2 out b3d2 cap_cmim w=25.01u l=25.01u
xc3d3 out b3d3 cap_cmim w=35.39u l=35.39u
xm3d0 b3d0 trim0 b3d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 95.49 ns
xm3d1 b3d1 trim1 b3d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3d2 b3d2 trim2 b3d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3d3 b3d3 trim3 b3d vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk3d0 b3d0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3d1 b3d1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3d2 b3d2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3d3 b3d3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3d0 b3d0 vss cparasitic c=1.3f
xcp3d1 b3d1 vss cparasitic c=2.7f
xcp3d2 b3d2 vss cparasitic c=5.4f
xcp3d3 b3d3 vss cparasitic c=10.8f
* 10 kHz bank
xc3ea out b3e cap_cmim w=58.02u l=58.02u  $ fixed part of the bank
xc3eb out b3e cap_cmim w=58.02u l=58.02u
xm3e b3e slow_c4 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u  $ narrow, so its leakage stays far below the keeper's
xk3e b3e slow_c4 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3e b3e vss cparasitic c=54.0f
xc3e0 out b3e0 cap_cmim w=16.15u l=16.15u  $ trim LSB, 0.031 of what the bank adds
xc3e1 out b3e1 cap_cmim w=22.85u l=22.85u
xc3e2 out b3e2 cap_cmim w=32.33u l=32.33u
xc3e3 out b3e3 cap_cmim w=45.74u l=45.74u
xm3e0 b3e0 trim0 b3e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u  $ minimum width, 2.4 kOhm, every unit under 190.99 ns
xm3e1 b3e1 trim1 b3e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3e2 b3e2 trim2 b3e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xm3e3 b3e3 trim3 b3e vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.102p as=0.102p pd=1.28u ps=1.28u
xk3e0 b3e0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3e1 b3e1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3e2 b3e2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3e3 b3e3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xcp3e0 b3e0 vss cparasitic c=2.1f
xcp3e1 b3e1 vss cparasitic c=4.2f
xcp3e2 b3e2 vss cparasitic c=8.4f
xcp3e3 b3e3 vss cparasitic c=16.8f

* WIRE LOADS AND KEEPER WELLS (ESTIMATED)
xcw_in in vss cparasitic c=5f
xcw_n1 n1 vss cparasitic c=30f
xcn_n1 n1 vss cparasitic c=14.4f
xcw_n2 n2 vss cparasitic c=25f
xcn_n2 n2 vss cparasitic c=14.4f
xcw_out out vss cparasitic c=20f
xcn_out out vss cparasitic c=14.4f

.ends rc_ladder_scaled
