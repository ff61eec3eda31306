.subckt counter_output out vss params: initial=0 first=0 delay=1n edge=0.1n
* A kit cell output, switching in the counter's 16-clock cycle. The first transition
* comes at clock edge number first (edges 62.5 ns apart from t = 0), plus delay.
vdrive drive vss pulse({vdd*initial} {vdd*(1-initial)} {first*62.5n+delay} {edge} {edge} {500n-edge} 1u)
rdrive drive out 3k  $ sg13g2_dfrbpq_1 Q, 2.2k to 4k in the tt Liberty
.ends counter_output

.subckt counter_phases clkb phase0 phase1 phase2 phase3 phase4 phase5 phase6 phase7
+ phase8 phase9 phase10 phase11 phase12 phase13 phase14 phase15 vss

* PHASE SOURCES
* Phase k is high from edge k+1 to edge k+9 of the cycle, and t = 0 sits just before
* edge 0, in state 15. The delays put each edge where the counter's own output crossed
* half supply at tt: 1.07 ns after the clock source starts to rise for the flop
* outputs (phase0 to phase7) and 1.10 ns for the inverted ones.
xphase0 phase0 vss counter_output initial=0 first=1 delay=1.00n edge=0.12n
xphase1 phase1 vss counter_output initial=0 first=2 delay=1.00n edge=0.12n
xphase2 phase2 vss counter_output initial=0 first=3 delay=1.00n edge=0.12n
xphase3 phase3 vss counter_output initial=0 first=4 delay=1.00n edge=0.12n
xphase4 phase4 vss counter_output initial=0 first=5 delay=1.00n edge=0.12n
xphase5 phase5 vss counter_output initial=0 first=6 delay=1.00n edge=0.12n
xphase6 phase6 vss counter_output initial=0 first=7 delay=1.00n edge=0.12n
xphase7 phase7 vss counter_output initial=1 first=0 delay=1.00n edge=0.12n
xphase8 phase8 vss counter_output initial=1 first=1 delay=1.07n edge=0.05n
xphase9 phase9 vss counter_output initial=1 first=2 delay=1.07n edge=0.05n
xphase10 phase10 vss counter_output initial=1 first=3 delay=1.07n edge=0.05n
xphase11 phase11 vss counter_output initial=1 first=4 delay=1.07n edge=0.05n
xphase12 phase12 vss counter_output initial=1 first=5 delay=1.07n edge=0.05n
xphase13 phase13 vss counter_output initial=1 first=6 delay=1.07n edge=0.05n
xphase14 phase14 vss counter_output initial=1 first=7 delay=1.07n edge=0.05n
xphase15 phase15 vss counter_output initial=0 first=0 delay=1.07n edge=0.05n

* PHASE WIRES
* Same estimates as the synthesised counter's netlist
xcw_phase0 phase0 vss cparasitic c=3.6f
xcw_phase1 phase1 vss cparasitic c=2.2f
xcw_phase2 phase2 vss cparasitic c=2.2f
xcw_phase3 phase3 vss cparasitic c=2.9f
xcw_phase4 phase4 vss cparasitic c=3.6f
xcw_phase5 phase5 vss cparasitic c=3.6f
xcw_phase6 phase6 vss cparasitic c=2.9f
xcw_phase7 phase7 vss cparasitic c=2.9f
xcw_phase8 phase8 vss cparasitic c=1.5f
xcw_phase9 phase9 vss cparasitic c=1.5f
xcw_phase10 phase10 vss cparasitic c=1.5f
xcw_phase11 phase11 vss cparasitic c=1.5f
xcw_phase12 phase12 vss cparasitic c=1.5f
xcw_phase13 phase13 vss cparasitic c=1.5f
xcw_phase14 phase14 vss cparasitic c=1.5f
xcw_phase15 phase15 vss cparasitic c=1.5f

* COUNTER CLOCK PINS
* Nine sg13g2_dfrbpq_1 CLK pins at 2.77 fF each (tt Liberty, mean of rise and fall).
* The spine to them is in the drivers' own clkb wire load.
xclock_pins clkb vss cparasitic c=24.9f

.ends counter_phases
