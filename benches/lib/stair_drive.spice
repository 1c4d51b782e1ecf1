* Bench timing with the chop state alternating every sample
xdclk clk_raw sclk bench_driver
xdchop chop_raw chop bench_driver
xdaz az_raw az bench_driver
xdlrst az_raw lrst bench_driver
xdpda pda_raw pda bench_driver

* clock, phase 1 while CLK is high
vclk clk_raw 0 pulse(0 {dvdd} 0 2n 2n 998n 2u)

* power-down at the start, then two autozero samples
vpda pda_raw 0 pwl(0 {dvdd} 0.2u {dvdd} 0.202u 0)
vaz az_raw 0 pwl(0 {dvdd} 4.02u {dvdd} 4.022u 0)

* chop state A up to the sample that ends at chop_start, then B and A in turn
* With chop_start at 14.02 us the samples that end at 14 + 4k us are in
* state A, those 2 us later in B. Each deck sets chop_start.
vchop chop_raw 0 pulse(0 {dvdd} {chop_start} 2n 2n 1.998u 4u)
