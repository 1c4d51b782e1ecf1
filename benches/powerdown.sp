Rancap power-down current
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include circuits/rancap.spice
.include build/rtl/sequencer_gates.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice

.param dc=250f dstep=0 cpp=10p cpn=10p cexc=10p clk_cable=0.5p trim_code=0 trim_sign=0
.option method=gear reltol=1e-4 rshunt=1e12 klu
.include benches/lib/macro_bench.spice
xsen exc inp inn mems_sensor
vpd pd_raw 0 {dvdd}

.control
set num_threads=1
save v.xsup.vavdd#branch v.xsup.vdvdd#branch v.xsup.vvex#branch

* average over five clock periods once the pins have settled
tran 20n 20u
let iavdd = -v.xsup.vavdd#branch
let idvdd = -v.xsup.vdvdd#branch
let ivex = -v.xsup.vvex#branch
meas tran avdd_avg avg iavdd from=10u to=20u
meas tran dvdd_avg avg idvdd from=10u to=20u
meas tran vex_avg avg ivex from=10u to=20u
let total = 1e6 * (avdd_avg + dvdd_avg + vex_avg)
let dvdd_ua = 1e6 * dvdd_avg
let avdd_ua = 1e6 * avdd_avg
let vex_ua = 1e6 * vex_avg
echo "supply_current_ua = $&total"
echo "dvdd_current_ua = $&dvdd_ua"
echo "avdd_current_ua = $&avdd_ua"
echo "vex_current_ua = $&vex_ua"
.endc
.end
