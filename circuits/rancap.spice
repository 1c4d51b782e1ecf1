* Rancap macro
.subckt rancap avdd vss dvdd vex ibias clk pd exc inp inn feoutp feoutn outp outn ready
xseq clk pd sclk chop az lrst pda ready dvdd vss sequencer_logic
xcore avdd vss dvdd vex ibias exc inp inn feoutp feoutn outp outn sclk chop az lrst pda rancap_core
.ends rancap
