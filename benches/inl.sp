Rancap front-end end-point INL over +/-250 fF at 10 pF parasitic
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice
.include benches/lib/drive.spice

.param dc=0 dstep=0 cpp=10p cpn=10p cexc=10p
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor

.control
set num_threads=1
save feoutp feoutn

* sweep nine values, output averaged over both chop states
foreach index 0 1 2 3 4 5 6 7 8
  let value = -250e-15 + ($index) * 62.5e-15
  alterparam dc=$&value
  reset
  tran 20n 8u
  let fed = v(feoutp) - v(feoutn)
  let state_a = 1e30
  let state_b = 1e30
  meas tran state_b find fed at=7.97u
  meas tran state_a find fed at=5.97u
  let value_out = (state_a + state_b) / 2
  set out{$index} = "$&value_out"
end

* deviation from the end-point line, in percent of 0.75 V
let slope = ($out8 - ($out0)) / 8
let outputs = vector(9)
let outputs[0] = ($out0)
let outputs[1] = ($out1)
let outputs[2] = ($out2)
let outputs[3] = ($out3)
let outputs[4] = ($out4)
let outputs[5] = ($out5)
let outputs[6] = ($out6)
let outputs[7] = ($out7)
let outputs[8] = ($out8)
let line = ($out0) + slope * vector(9)
let worst = vecmax(abs(outputs - line))
let inl = 100 * worst / 0.75
let span = ($out8) - ($out0)
echo "inl_pct_fs = $&inl"
echo "span_v = $&span"
.endc
.end
