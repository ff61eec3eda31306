.subckt rc_ladder_scaled in out trim0 trim1 trim2 trim3 slow_c0 slow_c1 slow_c2 slow_c3 slow_c4 vss
xr1a in in1 vss rppd w=1u l=133u


* Each capacitor is 0.80 of nominal fixed plus a binary bank of units at 0.031 of nominal,
* so code 0 gives 0.80 and code 15 gives 1.26. The summer's Thevenin resistance is R1.

* An open bank's bottom plate is tied to its top plate by a PMOS keeper. Left floating, it
* self-biases until its negative peaks turn the NMOS switch on, which gave -74 dBc of HD2 at code 0.

* C1 ON THE SUM NODE (7.8 PF NOMINAL)
xc1 in1 vss cap_cmim w=64.4u l=64.4u      $ 6.23 pF fixed part
xc1b0 in1 c1b0 cap_cmim w=12.6u l=12.6u   $ 0.24 pF unit
xc1b1a in1 c1b1 cap_cmim w=12.6u l=12.6u
xc1b1b in1 c1b1 cap_cmim w=12.6u l=12.6u
xc1b2a in1 c1b2 cap_cmim w=12.6u l=12.6u
xc1b2b in1 c1b2 cap_cmim w=12.6u l=12.6u
xc1b2c in1 c1b2 cap_cmim w=12.6u l=12.6u
xc1b2d in1 c1b2 cap_cmim w=12.6u l=12.6u
xc1b3a in1 c1b3 cap_cmim w=12.6u l=12.6u
xc1b3b in1 c1b3 cap_cmim w=12.6u l=12.6u
xc1b3c in1 c1b3 cap_cmim w=12.6u l=12.6u
xc1b3d in1 c1b3 cap_cmim w=12.6u l=12.6u
xc1b3e in1 c1b3 cap_cmim w=12.6u l=12.6u
xc1b3f in1 c1b3 cap_cmim w=12.6u l=12.6u
xc1b3g in1 c1b3 cap_cmim w=12.6u l=12.6u
xc1b3h in1 c1b3 cap_cmim w=12.6u l=12.6u
xm1b0 c1b0 trim0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u  $ about 0.7 kOhm, 0.2 ns with its unit
xm1b1 c1b1 trim1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u  $ width scales with the bit
xm1b2 c1b2 trim2 vss vss sg13_lv_nmos w=4u l=0.13u ng=2 ad=1.36p as=1.36p pd=8.68u ps=8.68u
xm1b3 c1b3 trim3 vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ad=2.72p as=2.72p pd=16.7u ps=16.7u
xk1b0 c1b0 trim0 in1 in1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ holds an open bank at its top plate
xk1b1 c1b1 trim1 in1 in1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1b2 c1b2 trim2 in1 in1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk1b3 c1b3 trim3 in1 in1 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* R2
xr2a in1 n2a vss rppd w=1u l=191u        $ 5 kOhm unit, two in series
xr2b n2a n2 vss rppd w=1u l=191u

* C2 (2.35 PF NOMINAL)
xc2 n2 vss cap_cmim w=35.4u l=35.4u      $ 1.88 pF fixed part
xc2b0 n2 c2b0 cap_cmim w=6.9u l=6.9u     $ 72 fF unit
xc2b1a n2 c2b1 cap_cmim w=6.9u l=6.9u
xc2b1b n2 c2b1 cap_cmim w=6.9u l=6.9u
xc2b2a n2 c2b2 cap_cmim w=6.9u l=6.9u
xc2b2b n2 c2b2 cap_cmim w=6.9u l=6.9u
xc2b2c n2 c2b2 cap_cmim w=6.9u l=6.9u
xc2b2d n2 c2b2 cap_cmim w=6.9u l=6.9u
xc2b3a n2 c2b3 cap_cmim w=6.9u l=6.9u
xc2b3b n2 c2b3 cap_cmim w=6.9u l=6.9u
xc2b3c n2 c2b3 cap_cmim w=6.9u l=6.9u
xc2b3d n2 c2b3 cap_cmim w=6.9u l=6.9u
xc2b3e n2 c2b3 cap_cmim w=6.9u l=6.9u
xc2b3f n2 c2b3 cap_cmim w=6.9u l=6.9u
xc2b3g n2 c2b3 cap_cmim w=6.9u l=6.9u
xc2b3h n2 c2b3 cap_cmim w=6.9u l=6.9u
xm2b0 c2b0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ about 2.4 kOhm, 0.2 ns with its unit
xm2b1 c2b1 trim1 vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 ad=0.2p as=0.2p pd=1.88u ps=1.88u
xm2b2 c2b2 trim2 vss vss sg13_lv_nmos w=1.2u l=0.13u ng=1 ad=0.41p as=0.41p pd=3.08u ps=3.08u
xm2b3 c2b3 trim3 vss vss sg13_lv_nmos w=2.4u l=0.13u ng=1 ad=0.82p as=0.82p pd=5.48u ps=5.48u
xk2b0 c2b0 trim0 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ holds an open bank at its top plate
xk2b1 c2b1 trim1 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2b2 c2b2 trim2 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk2b3 c2b3 trim3 n2 n2 sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* R3
xr3a n2 n3a vss rppd w=1u l=191u        $ same 5 kOhm unit, four in series
xr3b n3a n3b vss rppd w=1u l=191u
xr3c n3b n3c vss rppd w=1u l=191u
xr3d n3c out vss rppd w=1u l=191u

* C3 (1.57 PF NOMINAL)
xc3 out vss cap_cmim w=28.9u l=28.9u     $ 1.26 pF fixed part
xc3b0 out c3b0 cap_cmim w=5.6u l=5.6u    $ 48 fF unit
xc3b1a out c3b1 cap_cmim w=5.6u l=5.6u
xc3b1b out c3b1 cap_cmim w=5.6u l=5.6u
xc3b2a out c3b2 cap_cmim w=5.6u l=5.6u
xc3b2b out c3b2 cap_cmim w=5.6u l=5.6u
xc3b2c out c3b2 cap_cmim w=5.6u l=5.6u
xc3b2d out c3b2 cap_cmim w=5.6u l=5.6u
xc3b3a out c3b3 cap_cmim w=5.6u l=5.6u
xc3b3b out c3b3 cap_cmim w=5.6u l=5.6u
xc3b3c out c3b3 cap_cmim w=5.6u l=5.6u
xc3b3d out c3b3 cap_cmim w=5.6u l=5.6u
xc3b3e out c3b3 cap_cmim w=5.6u l=5.6u
xc3b3f out c3b3 cap_cmim w=5.6u l=5.6u
xc3b3g out c3b3 cap_cmim w=5.6u l=5.6u
xc3b3h out c3b3 cap_cmim w=5.6u l=5.6u
xm3b0 c3b0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ minimum practical width, 0.1 ns
xm3b1 c3b1 trim1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 ad=0.14p as=0.14p pd=1.48u ps=1.48u
xm3b2 c3b2 trim2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 ad=0.27p as=0.27p pd=2.28u ps=2.28u
xm3b3 c3b3 trim3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 ad=0.54p as=0.54p pd=3.88u ps=3.88u
xk3b0 c3b0 trim0 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u  $ holds an open bank at its top plate
xk3b1 c3b1 trim1 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3b2 c3b2 trim2 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u
xk3b3 c3b3 trim3 out out sg13_lv_pmos w=0.3u l=0.13u ng=1 ad=0.1p as=0.1p pd=1.28u ps=1.28u

* WIRE LOADS
xcw1 in1 vss cparasitic c=20f
xcw2 n2 vss cparasitic c=10f
xcw3 out vss cparasitic c=10f

.ends rc_ladder_scaled
