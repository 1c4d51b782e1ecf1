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
