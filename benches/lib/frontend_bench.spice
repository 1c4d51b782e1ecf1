* Front end with its neighbours: supplies, sensor, drivers and pin loads
xsup avdd dvdd vex ibias bench_supplies
xdut avdd 0 dvdd vex ibias exc inp inn feoutp feoutn outp outn sclk chop az lrst pda rancap_core
cfp feoutp 0 1p
cfn feoutn 0 1p
cop outp 0 5p
con outn 0 5p
