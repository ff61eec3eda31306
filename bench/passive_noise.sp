passive_noise: thermal noise of the kit's rppd, rhigh and cap_cmim against 4kTR

* Each device sits alone between a 0 V source and its own output node, so the output
* noise of each run is that device's noise alone. The loads are silent (noisy=0). A twin
* of each resistor, shorted at its far end, gives its resistance.

* RPPD, 27 KOHM SUMMER UNIT
vppd ppd_in 0 dc 0 ac 1
xppd ppd_in ppd_out 0 rppd w=0.5u l=52u
rppd_load ppd_out 0 1e12 noisy=0
vppd_twin ppd_twin 0 0
xppd_twin ppd_twin 0 0 rppd w=0.5u l=52u

* RHIGH, THE AMPLIFIER GATE RESISTOR
vhigh high_in 0 dc 0 ac 1
xhigh high_in high_out 0 rhigh w=0.5u l=179.2u
rhigh_load high_out 0 1e12 noisy=0
vhigh_twin high_twin 0 0
xhigh_twin high_twin 0 0 rhigh w=0.5u l=179.2u

* CMIM, THE 6 PF AMPLIFIER CAPACITOR, FED THROUGH A SILENT 1 KOHM
vmim mim_in 0 dc 0 ac 1
rmim_feed mim_in mim_out 1k noisy=0
xmim mim_out 0 cap_cmim w=63.2u l=63.2u

* TEMPERATURE FOR 4KT
btemp temp_c 0 v = temper

.control
* Resistance from the current at 1 mV
alter vppd_twin dc = 1m
alter vhigh_twin dc = 1m
op
let ppd_ohm = -1m/i(vppd_twin)
let high_ohm = -1m/i(vhigh_twin)
let temp_k = v(temp_c) + 273.15
set ppd_ohm = $&ppd_ohm
set high_ohm = $&high_ohm
set temp_k = $&temp_k
alter vppd_twin dc = 0
alter vhigh_twin dc = 0

* Noise at 1 MHz, each device alone
noise v(ppd_out) vppd lin 1 1meg 1meg
let density = onoise_spectrum
set ppd_density = $&density
noise v(high_out) vhigh lin 1 1meg 1meg
let density = onoise_spectrum
set high_density = $&density
noise v(mim_out) vmim lin 1 1meg 1meg
let density = onoise_spectrum
set mim_density = $&density

* Against 4kTR
setplot const
let rppd_kohm = $ppd_ohm/1e3
let rppd_noise_nv = 1e9*$ppd_density
let rppd_noise_ratio = $ppd_density/sqrt(4*boltz*$temp_k*$ppd_ohm)
let rhigh_kohm = $high_ohm/1e3
let rhigh_noise_nv = 1e9*$high_density
let rhigh_noise_ratio = $high_density/sqrt(4*boltz*$temp_k*$high_ohm)
let cmim_noise_nv = 1e9*$mim_density
print rppd_kohm rppd_noise_nv rppd_noise_ratio rhigh_kohm rhigh_noise_nv rhigh_noise_ratio cmim_noise_nv
.endc
.end
