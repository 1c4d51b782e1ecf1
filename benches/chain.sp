Rancap whole chain after a capacitance step
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include circuits/rancap.spice
.include circuits/sequencer_cosim.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice

* the step switches a bench capacitor pair inside phase 1 (40.0 to 41.0 us)
.param dc=0 dstep=250f cpp=10p cpn=10p cexc=10p
.option method=gear reltol=1e-4 rshunt=1e12 interp
.include benches/lib/macro_bench.spice
xsen exc inp inn step mems_sensor_step
vpd pd_raw 0 pwl(0 {dvdd} 1.3u {dvdd} 1.302u 0)
vstep step 0 pwl(0 0 40.3u 0 40.31u 1)

.control
set num_threads=1
save feoutp feoutn outp outn ready
tran 20n 840u 0 50n uic
let fed = v(feoutp) - v(feoutn)
let outd = v(outp) - v(outn)
meas tran ready_rise when v(ready)=0.5 rise=1
set wr_singlescale
wrdata chain.txt fed outd
echo "step_time_us = 40.3"
.endc
.end
