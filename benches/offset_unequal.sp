Rancap front-end offset with unequal pin parasitics
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice
.include benches/lib/drive.spice

.param dc=0 dstep=0 cpp=2p cpn=10p cexc=10p
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor

.control
set num_threads=1
save feoutp feoutn

* 2 pF on INP and 10 pF on INN, then the other order; four samples of each chop state
foreach order 1 2
  if $order = 2
    alterparam cpp=10p
    alterparam cpn=2p
    reset
  end
  tran 20n 22u
  let fed = v(feoutp) - v(feoutn)
  let total = 0
  let n = 0
  let t = 7.97e-6
  while n < 8
    let sample = 1e30
    meas tran sample find fed at=$&t
    let total = total + sample
    let t = t + 2e-6
    let n = n + 1
  end
  let offset = 1000 * total / 8 / 3.0
  echo "offset_ff = $&offset"
end
.endc
.end
