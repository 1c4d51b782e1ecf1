Rancap front-end and filter end-point INL over +/-250 fF at 10 pF parasitic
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

* one capacitance step in each phase 1 after a pair of samples, from 10.3 us
* Level k is read in state A at 7.97 + 4k us and in state B 2 us later.
vstair stair 0 pwl(0 0 10.3u 0 10.302u 1 14.3u 1 14.302u 2 18.3u 2 18.302u 3
+ 22.3u 3 22.302u 4)

.control
set num_threads=1
save feoutp feoutn xdut.pa2 xdut.pa2e xdut.pb2 xdut.pb2e
save xdut.xlpf.xin1.left xdut.xlpf.xin1.right xdut.xlpf.xin3.left xdut.xlpf.xin3.right
save xdut.xlpf.xin2.left xdut.xlpf.xin2.right xdut.xlpf.xin4.left xdut.xlpf.xin4.right

* five levels in one run, from the supply ramp
echo "inl: transient to 26.05 us"
tran 20n 26.05u uic
let fed = v(feoutp) - v(feoutn)
let held_a = (v(xdut.xlpf.xin1.left) - v(xdut.xlpf.xin1.right)) - (v(xdut.xlpf.xin3.left) - v(xdut.xlpf.xin3.right))
let held_b = (v(xdut.xlpf.xin2.left) - v(xdut.xlpf.xin2.right)) - (v(xdut.xlpf.xin4.left) - v(xdut.xlpf.xin4.right))

* read FEOUT at the end of phase 2 and the filter 8 ns after the CLK edge
* By then the bottom-plate switch of the sampling branch is open and its
* input switch still closed, so the charge is frozen with the top plate on
* FEOUT. The bench checks both gates at each read.
let outputs = vector(5)
let held = vector(5)
let gates_ok = 1
foreach index 0 1 2 3 4
  let time_a = 7.97e-6 + 4e-6 * $index
  let time_b = time_a + 2e-6
  let read_a = time_a + 38e-9
  let read_b = time_b + 38e-9
  meas tran out_a find fed at=$&time_a
  meas tran out_b find fed at=$&time_b
  meas tran cap_a find held_a at=$&read_a
  meas tran cap_b find held_b at=$&read_b
  meas tran early_a find v(xdut.pa2e) at=$&read_a
  meas tran early_b find v(xdut.pb2e) at=$&read_b
  meas tran input_a find v(xdut.pa2) at=$&read_a
  meas tran input_b find v(xdut.pb2) at=$&read_b
  if early_a > 0.3 | early_b > 0.3 | input_a < 2.5 | input_b < 2.5
    let gates_ok = 0
  end
  let level_out = (out_a + out_b) / 2
  let level_held = (cap_a + cap_b) / 2
  let outputs[$index] = level_out
  let held[$index] = level_held
  echo "inl: level $index, FEOUT $&level_out V, held $&level_held V"
end

* deviation from the end-point line, in percent of 0.75 V
let line = outputs[0] + (outputs[4] - outputs[0]) / 4 * vector(5)
let inl = 100 * vecmax(abs(outputs - line)) / 0.75
let held_line = held[0] + (held[4] - held[0]) / 4 * vector(5)
let filter_inl = 100 * vecmax(abs(held - held_line)) / 0.75
if gates_ok = 0
  echo "inl: the filter's bottom-plate switch was not open, or its input switch not closed, at a read"
  let filter_inl = 100
end
let span = outputs[4] - outputs[0]
let held_gain = (held[4] - held[0]) / 0.5
echo "inl_pct_fs = $&inl"
echo "filter_inl_pct_fs = $&filter_inl"
echo "span_v = $&span"
echo "held_gain_v_per_pf = $&held_gain"
.endc
.end
