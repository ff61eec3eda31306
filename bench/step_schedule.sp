.subckt step_schedule ref params: edge=0 half=31.25n
* The kit's flops stop the run with 'timestep too small' unless the step stays short
* while they switch, up to 1.8 ns after each clock edge at tt and 2.25 ns at ss_cold.
* These sources put a breakpoint every 0.25 ns from 0.25 ns before to 2.5 ns after each
* clock edge from edge on, half a clock period apart. ngspice starts
* each step after a breakpoint at a tenth of the spacing, which holds the step there
* under 0.14 ns whatever step limit the bench sets between edges.
vearly early ref pulse(0 1 {edge-0.25e-9} 0.25n 0.25n 0.25n {half})
rearly early ref 1k
vmiddle middle ref pulse(0 1 {edge+0.75e-9} 0.25n 0.25n 0.25n {half})
rmiddle middle ref 1k
vlate late ref pulse(0 1 {edge+1.75e-9} 0.25n 0.25n 0.25n {half})
rlate late ref 1k
.ends step_schedule
