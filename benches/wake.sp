Rancap wake from power-down
.model seq_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"]
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include circuits/rancap.spice
.include circuits/sequencer_cosim.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice

.param dc=250f dstep=0 cpp=10p cpn=10p cexc=10p clk_cable=0.5p trim_code=0 trim_sign=0
.option method=gear reltol=8e-5 rshunt=1e12 klu
.include benches/lib/macro_bench.spice
xsen exc inp inn mems_sensor
vpd pd_raw 0 pwl(0 {dvdd} 5.3u {dvdd} 5.302u 0)

.control
set num_threads=1
save dvdd pd ready feoutp feoutn xdut.xcore.vmid xdut.xcore.xfe.op xdut.xcore.xfe.on
* start from the supply ramp, not from a DC operating point
* READY rises at 30 us, so the last read, one chop period after the first
* sample after READY, falls at 48 us at the latest.
tran 20n 49u uic

* READY against PD falling, at half DVDD
let half = 0.5 * v(dvdd)[length(v(dvdd)) - 1]
meas tran pd_fall when v(pd)=half fall=1
meas tran ready_rise when v(ready)=half rise=1
let delay = (ready_rise - pd_fall) * 1e6
echo "ready_delay_us = $&delay"

* first sample after READY against the same chop state one chop period later
let first_time = (floor(ready_rise / 2e-6) + 1) * 2e-6 - 30e-9
let settled_time = first_time + 16e-6
let fed = v(feoutp) - v(feoutn)
meas tran first find fed at=$&first_time
meas tran settled find fed at=$&settled_time
let error = 100 * abs(first - settled) / 0.75
* a late READY would put the settled read past the end of the run
if settled_time > 49e-6
  echo "wake: the settled read at $&settled_time s lies past the end of the run"
  let error = 100
end
echo "first_sample_error_pct_fs = $&error"

* VMID and output common mode at the ends of phase 2
let vcm = (v(xdut.xcore.xfe.op) + v(xdut.xcore.xfe.on)) / 2
meas tran vmid_first find v(xdut.xcore.vmid) at=$&first_time
meas tran vmid_settled find v(xdut.xcore.vmid) at=$&settled_time
meas tran cm_first find vcm at=$&first_time
meas tran cm_settled find vcm at=$&settled_time
let cm_error = 1000 * (cm_first - cm_settled)
let vmid_error = 1000 * (vmid_first - vmid_settled)
echo "vmid_settled_v = $&vmid_settled"
echo "vmid_first_error_mv = $&vmid_error"
echo "output_cm_first_error_mv = $&cm_error"
.endc
.end
