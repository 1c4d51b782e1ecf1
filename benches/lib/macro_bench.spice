* Whole macro with its neighbours: supplies, sensor, drivers and pin loads
* CLK runs from t = 0 (high is phase 1), PD comes through a bench driver.
* Each deck sets the CLK cable capacitance, clk_cable.
xsup avdd dvdd vex ibias bench_supplies
xdclk clk_raw clk bench_driver cable={clk_cable}
xdpd pd_raw pd bench_driver
vclk clk_raw 0 pulse(0 {dvdd} 0 2n 2n 998n 2u)
xdut avdd 0 dvdd vex ibias clk pd exc inp inn feoutp feoutn outp outn ready
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 rancap
cfp feoutp 0 1p
cfn feoutn 0 1p
cop outp 0 5p
con outn 0 5p
crd ready 0 1p
xtrim trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 trim_static code={trim_code} sign={trim_sign}
