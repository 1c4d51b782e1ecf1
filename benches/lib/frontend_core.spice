* Front end with its neighbours: supplies and pin loads
xsup avdd dvdd vex ibias bench_supplies
xdut avdd 0 dvdd vex ibias exc inp inn feoutp feoutn outp outn sclk chop az lrst pda
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 rancap_core
cfp feoutp 0 1p
cfn feoutn 0 1p
cop outp 0 5p
con outn 0 5p
