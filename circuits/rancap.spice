* Rancap macro
.subckt rancap avdd vss dvdd vex ibias clk pd exc inp inn feoutp feoutn outp outn ready
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7
xseq clk pd sclk chop az lrst pda ready dvdd vss sequencer_logic

* analog power-down
* PD reaches the analog clamps through one gate as well as through the
* sequencer, so the analog is powered down whenever PD is high, also at
* power-up before the logic has a state. A minimum kit gate suffices, since
* the level shifter input is its only load.
xpdor pdall pd pda dvdd vss sg13g2_or2_1

xcore avdd vss dvdd vex ibias exc inp inn feoutp feoutn outp outn sclk chop az lrst pdall
+ trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7 rancap_core
.ends rancap
