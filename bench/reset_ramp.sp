.subckt reset_ramp out params: release=0
* The ramp has a corner every 50 ps, each a breakpoint, so the steps stay short while
* the flops leave reset. One 0.25 ns step across that switching made Newton run off in
* the compiled MOS model, and no smaller step recovered.
vramp ramp 0 pwl(0 0 {release} 0
+ {release+50e-12} {vdd*0.05} {release+100e-12} {vdd*0.10} {release+150e-12} {vdd*0.15} {release+200e-12} {vdd*0.20} {release+250e-12} {vdd*0.25}
+ {release+300e-12} {vdd*0.30} {release+350e-12} {vdd*0.35} {release+400e-12} {vdd*0.40} {release+450e-12} {vdd*0.45} {release+500e-12} {vdd*0.50}
+ {release+550e-12} {vdd*0.55} {release+600e-12} {vdd*0.60} {release+650e-12} {vdd*0.65} {release+700e-12} {vdd*0.70} {release+750e-12} {vdd*0.75}
+ {release+800e-12} {vdd*0.80} {release+850e-12} {vdd*0.85} {release+900e-12} {vdd*0.90} {release+950e-12} {vdd*0.95} {release+1000e-12} {vdd}
+ {release+1050e-12} {vdd} {release+1100e-12} {vdd} {release+1150e-12} {vdd} {release+1200e-12} {vdd} {release+1250e-12} {vdd}
+ {release+1300e-12} {vdd} {release+1350e-12} {vdd} {release+1400e-12} {vdd} {release+1450e-12} {vdd} {release+1500e-12} {vdd})
rpad ramp out 1k
.ends reset_ramp
