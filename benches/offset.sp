Rancap front-end and filtered output offset at zero input
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice

.param dc=0 dstep=0 cpp=10p cpn=10p cexc=10p trim_code=0 trim_sign=0
.option method=gear reltol=1e-4 rshunt=1e12 klu
.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor

* drivers, with the filter reset on its own line
xdclk clk_raw sclk bench_driver
xdchop chop_raw chop bench_driver
xdaz az_raw az bench_driver
xdlrst lrst_raw lrst bench_driver
xdpda pda_raw pda bench_driver

* clock, phase 1 while CLK is high
vclk clk_raw 0 pulse(0 {dvdd} 0 2n 2n 998n 2u)

* power-down from the supply ramp, then two autozero samples
vpda pda_raw 0 pwl(0 {dvdd} 0.2u {dvdd} 0.202u 0)
vaz az_raw 0 pwl(0 {dvdd} 4.02u {dvdd} 4.022u 0)

* chop state A up to 8 us, then B and A for four samples each
* The filter leaves its reset in the last state-A sample before 8 us, once
* the front end has converged, and that sample is its first input.
vchop chop_raw 0 pulse(0 {dvdd} 8.02u 2n 2n 7.998u 16u)
vlrst lrst_raw 0 pwl(0 {dvdd} 6.52u {dvdd} 6.522u 0)

.control
set num_threads=1
save feoutp feoutn outp outn xdut.pa xdut.pb

* run three chop states from the filter reset
echo "offset: transient to 24 us"
tran 20n 24u uic
let outd = v(outp) - v(outn)
let first = 1e30
let second = 1e30
let third = 1e30
meas tran first find outd at=7.97u
meas tran second find outd at=15.97u
meas tran third find outd at=23.97u

* check the chop state of each sample
let state_first = 0
let state_second = 0
let state_third = 0
meas tran state_first find v(xdut.pa) at=7.97u
meas tran state_second find v(xdut.pb) at=15.97u
meas tran state_third find v(xdut.pa) at=23.97u
let chop_ok = 1
if state_first < 1.5 | state_second < 1.5 | state_third < 1.5
  echo "offset: a sample lies in the wrong chop state"
  let chop_ok = 0
end

* extrapolate each state to its steady value
* The filter time constant is 0.8 ms, so the samples are taken from the
* reset and extrapolated. Each chop state dumps Cd/C3 of what remains of the
* start-up error (250.1 fF over 24.87 pF, perimeter included), so the error
* shrinks by a = 1 - Cd/C3 from one chop state to the next, and the samples
* are sA + c, sB + c a and sA + c a^2. The first sample, 1.45 us after the
* reset, still carries a start-up step of the filter that halves in every
* sample, and the extrapolation multiplies first - third by 1/(1 - a^2) = 50.
* In two mismatch samples at tt the same extrapolation from 24 us on came
* out 0.21 and 0.08 fF lower, so this figure is good to about 0.2 fF. Run
* to 48 us, the deck gave the same samples to the last digit. The ripple
* takes state B against the mean of its two neighbours, which cancels c to
* 5e-5 of its size and any linear drift.
let a = 1 - 250.13 / 24871.6
let c = (first - third) / (1 - a * a)
let state_a = first - c
let state_b = second - c * a
let step = second - (first + third) / 2
echo "offset: filter samples $&first, $&second, $&third V, start-up error $&c V"

* refer to the input with the nominal 3.0 V/pF
let offset_a = 1000 * state_a / 3.0
let offset_b = 1000 * state_b / 3.0
let ripple = 1e6 * abs(step) / 3.0
if chop_ok < 1
  let offset_a = 1e3
  let offset_b = 1e3
  let ripple = 1e6
end
* read the front end in state A at 8 us and in state B at 10 us
let fed = v(feoutp) - v(feoutn)
meas tran fe_a find fed at=7.97u
meas tran fe_b find fed at=9.97u
let fe_offset_a = 1000 * fe_a / 3.0
let fe_offset_b = 1000 * fe_b / 3.0
let fe_offset = (fe_offset_a + fe_offset_b) / 2
if chop_ok < 1
  let fe_offset = 1e3
end
echo "offset_a_ff = $&fe_offset_a"
echo "offset_b_ff = $&fe_offset_b"
echo "offset_ff = $&fe_offset"
echo "out_offset_a_ff = $&offset_a"
echo "out_offset_b_ff = $&offset_b"
echo "out_ripple_af = $&ripple"
.endc
.end
