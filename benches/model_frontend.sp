Rancap front-end output at five capacitance values for the model comparison
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor_stair.spice
.include benches/lib/supplies.spice
.include benches/lib/stair_drive.spice

.param dc=-250f dstep=125f cpp=10p cpn=10p cexc=10p chop_start=8.02u trim_code=0 trim_sign=0
.option method=gear reltol=8e-5 rshunt=1e12 klu
.include benches/lib/frontend_bench.spice
xsen exc inp inn stair mems_sensor_stair

* one 125 fF step in each phase 1 after a pair of samples, from 10.3 us
* Level k is read in state A at 7.97 + 4k us and in state B 2 us later.
vstair stair 0 pwl(0 0 10.3u 0 10.302u 1 14.3u 1 14.302u 2 18.3u 2 18.302u 3
+ 22.3u 3 22.302u 4)

.control
set num_threads=1
save feoutp feoutn exc xdut.vmid

echo "model_frontend: transient to 26.05 us"
tran 20n 26.05u uic
let fed = v(feoutp) - v(feoutn)

* read FEOUT at the end of each phase 2, state A then state B
foreach index 0 1 2 3 4
  let time_a = 7.97e-6 + 4e-6 * $index
  let time_b = time_a + 2e-6
  let out_a = 1e9
  let out_b = 1e9
  meas tran out_a find fed at=$&time_a
  meas tran out_b find fed at=$&time_b
  echo "feout_a_$index = $&out_a"
  echo "feout_b_$index = $&out_b"
end

* note the excitation and VMID at the ends of both phases
meas tran exc_phase1 find v(exc) at=22.97u
meas tran exc_phase2 find v(exc) at=23.97u
meas tran vmid_phase1 find v(xdut.vmid) at=22.97u
meas tran vmid_phase2 find v(xdut.vmid) at=23.97u
echo "exc_phase1 = $&exc_phase1"
echo "exc_phase2 = $&exc_phase2"
echo "vmid_phase1 = $&vmid_phase1"
echo "vmid_phase2 = $&vmid_phase2"
.endc
.end
