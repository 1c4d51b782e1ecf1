* Bench supplies and drivers
* AVDD, DVDD and VEX through 10 ohm with 1 nF at the pin. IBIAS from its own 3.3 V supply.
.subckt bench_supplies avdd dvdd vex ibias
vavdd avdd_s 0 {vdd}
ravdd avdd_s avdd 10
cavdd avdd 0 1n
vdvdd dvdd_s 0 {dvdd}
rdvdd dvdd_s dvdd 10
cdvdd dvdd 0 1n
vvex vex_s 0 {vex}
rvex vex_s vex 10
cvex vex 0 1n
vbias bias_s 0 3.3
ibias bias_s ibias 10u
rbias bias_s ibias 100meg
.ends bench_supplies

* Digital drivers on a bench supply of their own
* The generator has 1 kohm of output resistance and its cable 0.5 pF.
.subckt bench_driver in out cable=0.5p
vdrv dvdd_b 0 {dvdd}
rsrc in in_pin 1k
ccable in_pin 0 {cable}
xbuf out in_pin dvdd_b 0 sg13g2_buf_1
.ends bench_driver

* Static trim code through 1 kohm, magnitude on t0 to t6 and the sign on t7
.subckt trim_static t0 t1 t2 t3 t4 t5 t6 t7 code=0 sign=0
v0 s0 0 {dvdd * (floor(code / 1) - 2 * floor(code / 2))}
r0 s0 t0 1k
v1 s1 0 {dvdd * (floor(code / 2) - 2 * floor(code / 4))}
r1 s1 t1 1k
v2 s2 0 {dvdd * (floor(code / 4) - 2 * floor(code / 8))}
r2 s2 t2 1k
v3 s3 0 {dvdd * (floor(code / 8) - 2 * floor(code / 16))}
r3 s3 t3 1k
v4 s4 0 {dvdd * (floor(code / 16) - 2 * floor(code / 32))}
r4 s4 t4 1k
v5 s5 0 {dvdd * (floor(code / 32) - 2 * floor(code / 64))}
r5 s5 t5 1k
v6 s6 0 {dvdd * (floor(code / 64) - 2 * floor(code / 128))}
r6 s6 t6 1k
v7 s7 0 {dvdd * sign}
r7 s7 t7 1k
.ends trim_static
