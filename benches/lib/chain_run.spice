* Whole chain after a capacitance step
* The deck sets clk_cable and step_at. The step switches a bench capacitor
* pair inside phase 1, and the record runs 800 us past it, one filter time
* constant.
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include circuits/rancap.spice
.include circuits/sequencer_cosim.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice

.param dc=0 dstep=250f cpp=10p cpn=10p cexc=10p trim_code=0 trim_sign=0
.option method=gear reltol=8e-5 rshunt=1e12 interp klu
.include benches/lib/macro_bench.spice
xsen exc inp inn step mems_sensor_step
vpd pd_raw 0 pwl(0 {dvdd} 1.3u {dvdd} 1.302u 0)
vstep step 0 pwl(0 0 {step_at} 0 {step_at + 10n} 1)
.csparam step_at={step_at}

.control
set num_threads=1
save feoutp feoutn outp outn ready
let stop = step_at + 800e-6
tran 20n $&stop 0 50n uic
rusage all
let fed = v(feoutp) - v(feoutn)
let outd = v(outp) - v(outn)
meas tran ready_rise when v(ready)=0.5 rise=1
set wr_singlescale
wrdata chain.txt fed outd
let step_us = step_at * 1e6
echo "step_time_us = $&step_us"
.endc
