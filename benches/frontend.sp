Rancap front-end gain at +/-250 fF
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor_stair.spice
.include benches/lib/supplies.spice
.include benches/lib/stair_drive.spice

.param dc=-250f dstep=62.5f cpp=10p cpn=10p cexc=10p chop_start=8.02u trim_code=0 trim_sign=0
.option method=gear reltol=1e-4 rshunt=1e12 klu
.include benches/lib/frontend_bench.spice
xsen exc inp inn stair mems_sensor_stair

* the whole step from -250 to +250 fF in the phase 1 that starts at 10 us
vstair stair 0 pwl(0 0 10.3u 0 10.302u 8)

.control
set num_threads=1
save feoutp feoutn xdut.vmid

* -250 fF in state A at 6 and 8 us and in B at 10 us, +250 fF in A at
* 12 us and in B at 14 us
echo "frontend: transient to 14 us"
tran 20n 14u uic
let fed = v(feoutp) - v(feoutn)
meas tran a_early find fed at=5.97u
meas tran a_neg find fed at=7.97u
meas tran b_neg find fed at=9.97u
meas tran a_pos find fed at=11.97u
meas tran b_pos find fed at=13.97u
meas tran vmid_end find v(xdut.vmid) at=13.97u

* drift between two samples of the same state and input
let drift = 1e6 * abs(a_neg - a_early)
echo "sample_drift_uv = $&drift"

* gain from both signs in each chop state
let gain_a = (a_pos - a_neg) / 0.5
let gain_b = (b_pos - b_neg) / 0.5
echo "gain_v_per_pf = $&gain_a"
echo "gain_v_per_pf = $&gain_b"
echo "vmid_v = $&vmid_end"
.endc
.end
