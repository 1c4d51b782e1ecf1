* Front-end bench timing
xdclk clk_raw sclk bench_driver
xdchop chop_raw chop bench_driver
xdaz az_raw az bench_driver
xdlrst az_raw lrst bench_driver
xdpda pda_raw pda bench_driver

* clock, phase 1 while CLK is high
vclk clk_raw 0 pulse(0 {dvdd} 0 2n 2n 998n 2u)

* power-down from the supply ramp, then two autozero samples
* The benches start with uic and PDA high, so every latch and clamp has a
* defined state before the clock runs.
vpda pda_raw 0 pwl(0 {dvdd} 0.2u {dvdd} 0.202u 0)
vaz az_raw 0 pwl(0 {dvdd} 4.02u {dvdd} 4.022u 0)

* chop state A up to the sample ending at 10 us, then B for four samples
* The common-mode preset leaves the input common mode a few mV from its
* settled level when az falls, so the benches read from 7.97 us on.
vchop chop_raw 0 pulse(0 {dvdd} 10.02u 2n 2n 7.998u 16u)
