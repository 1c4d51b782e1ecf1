Rancap filter DC gain and settling at +250 fF
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice

.param dc=250f dstep=0 cpp=10p cpn=10p cexc=10p trim_code=0 trim_sign=0
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor

* drivers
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
* The filter leaves its reset after two front-end samples, and the last
* state-A sample before 8 us is its first input.
vchop chop_raw 0 pulse(0 {dvdd} 8.02u 2n 2n 7.998u 16u)
vlrst lrst_raw 0 pwl(0 {dvdd} 6.52u {dvdd} 6.522u 0)

.control
set num_threads=1
save outp outn feoutp feoutn xdut.pa xdut.pb

* run three chop states after the filter reset is released
echo "filter_gain: transient to 24 us"
tran 20n 24u uic
let outd = v(outp) - v(outn)
let fed = v(feoutp) - v(feoutn)

* read FEOUT in the last phase 2 of each state, and OUT at the same instants
let fe_first = 0
let fe_second = 0
let fe_third = 0
meas tran fe_first find fed at=7.97u
meas tran fe_second find fed at=15.97u
meas tran fe_third find fed at=23.97u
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
  echo "filter_gain: a sample lies in the wrong chop state"
  let chop_ok = 0
end

* extrapolate each state to its steady value, as in the offset bench
let a = 1 - 250.13 / 24871.6
let c = (first - third) / (1 - a * a)
let state_a = first - c
let state_b = second - c * a
echo "filter_gain: FEOUT $&fe_first, $&fe_second, $&fe_third V"
echo "filter_gain: OUT $&first, $&second, $&third V, start-up error $&c V"

* compare the mean of both states with the mean FEOUT of both states
let fe_mean = (fe_first + fe_third) / 4 + fe_second / 2
let gain = (state_a + state_b) / 2 / fe_mean
if chop_ok < 1 | abs(fe_mean) < 0.1
  echo "filter_gain: no valid input"
  let gain = 0
end
echo "filter_gain = $&gain"

* read how far OUT still moves at the end of the first phase 2 of each state
* That phase 2 carries the dump of the other state's sample, a step of
* about 7.5 mV at the start.
let settle = 0
foreach time 9.97e-6 17.97e-6
  let early = 1e30
  let late = 0
  let early_time = $time - 100e-9
  meas tran early find outd at=$&early_time
  let before = 1e30
  let before_time = $time - 2e-6
  meas tran before find outd at=$&before_time
  meas tran late find outd at=$time
  let change = 1e6 * abs(late - early)
  let step_size = 1e3 * abs(late - before)
  echo "filter_gain: OUT moved $&step_size mV in the dump and $&change uV in its last 100 ns"
  if change > settle
    let settle = change
  end
end
echo "filter_settle_uv = $&settle"
.endc
.end
