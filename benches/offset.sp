Rancap front-end offset at zero input
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice
.include benches/lib/stair_drive.spice

.param dc=0 dstep=0 cpp=10p cpn=10p cexc=10p chop_start=10.02u
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor

.control
set num_threads=1
save feoutp feoutn

* read state A at 10 us and state B at 12 us, the end of phase 2
tran 20n 12u uic
let fed = v(feoutp) - v(feoutn)
meas tran state_a find fed at=9.97u
meas tran state_b find fed at=11.97u

* refer each state and their mean to the input with the nominal 3.0 V/pF
let offset_a = 1000 * state_a / 3.0
let offset_b = 1000 * state_b / 3.0
let offset = (offset_a + offset_b) / 2
echo "offset_a_ff = $&offset_a"
echo "offset_b_ff = $&offset_b"
echo "offset_ff = $&offset"
.endc
.end
