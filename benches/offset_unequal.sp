Rancap front-end offset with unequal pin parasitics
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice
.include benches/lib/stair_drive.spice

.param dc=0 dstep=0 cpp=2p cpn=10p cexc=10p chop_start=8.02u trim_code=0 trim_sign=0
.option method=gear reltol=1e-4 rshunt=1e12 klu
.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor

.control
set num_threads=1
save feoutp feoutn

* 2 pF on INP and 10 pF on INN, then the other order
* Each order reads state A at 8 us and state B at 10 us.
foreach order 1 2
  if $order = 2
    alterparam cpp=10p
    alterparam cpn=2p
    reset
  end
  echo "running order $order"
  tran 20n 10u uic
  let fed = v(feoutp) - v(feoutn)
  meas tran state_a find fed at=7.97u
  meas tran state_b find fed at=9.97u
  let offset = 1000 * (state_a + state_b) / 2 / 3.0
  echo "offset_ff = $&offset"
end
.endc
.end
