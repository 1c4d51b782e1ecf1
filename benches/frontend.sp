Rancap front-end gain at +/-250 fF
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice
.include benches/lib/drive.spice

.param dc=250f dstep=0 cpp=10p cpn=10p cexc=10p
.option method=gear reltol=1e-4 rshunt=1e12

.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor

.control
set num_threads=1
save feoutp feoutn xdut.vmid

* sample at the end of phase 2: state A at 6 us, state B at 8 us
tran 20n 8u
let fed = v(feoutp) - v(feoutn)
meas tran b_pos find fed at=7.97u
meas tran a_pos find fed at=5.97u
meas tran vmid_end find v(xdut.vmid) at=5.97u
set bp = "$&b_pos"
set ap = "$&a_pos"
set vm = "$&vmid_end"

alterparam dc=-250f
reset
tran 20n 8u
let fed = v(feoutp) - v(feoutn)
meas tran b_neg find fed at=7.97u
meas tran a_neg find fed at=5.97u

let gain_a = ($ap - a_neg) / 0.5
let gain_b = ($bp - b_neg) / 0.5
let vmid_end = ($vm)
echo "gain_v_per_pf = $&gain_a"
echo "gain_v_per_pf = $&gain_b"
echo "vmid_v = $&vmid_end"
.endc
.end
