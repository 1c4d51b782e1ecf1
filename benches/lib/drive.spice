* Front-end bench timing
* CLK high (phase 1) for the first half of each 2 us sample, AZ and LRST held
* for the first sample, CHOP high (state B) from 6 to 14 us, 20 ns after CLK rises.
* The samples that end at 4 and 6 us are in state A, 8 to 14 us in state B.
xdclk clk_raw sclk bench_driver
xdchop chop_raw chop bench_driver
xdaz az_raw az bench_driver
xdlrst az_raw lrst bench_driver
xdpda pda_raw pda bench_driver
vclk clk_raw 0 pulse(0 {dvdd} 0 2n 2n 998n 2u)
vchop chop_raw 0 pulse(0 {dvdd} 6.02u 2n 2n 7.998u 16u)
vaz az_raw 0 pwl(0 {dvdd} 2.02u {dvdd} 2.022u 0)
vpda pda_raw 0 0
