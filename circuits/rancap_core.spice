* Rancap analog core
.subckt rancap_core avdd vss dvdd vex ibias exc inp inn feoutp feoutn outp outn
+ sclk chop az lrst pda

* level shifters
xls1 sclk sclk_h sclk_hb dvdd avdd vss level_shift
xls2 chop chop_h chop_hb dvdd avdd vss level_shift
xls3 az az_h az_hb dvdd avdd vss level_shift
xls4 lrst lrst_h lrst_hb dvdd avdd vss level_shift
xls5 pda pda_h pda_hb dvdd avdd vss level_shift

* phases
xclk sclk_h chop_h az_h lrst_h pda_h p1 p1b p1e p1eb p2 p2b p2e p2eb
+ pa pab pb pbb pa2 pa2b pb2 pb2b paz pazb prst prstb pamp pampb plr plrb pd pdb
+ avdd vss clk_nonoverlap

* bias and references
xbias ibias ife ilpf ivmid pd pdb avdd vss bias_gen
xref vex vmid ivmid pd pdb avdd vss vref

* signal path
xfe inp inn exc feoutp feoutn vex vmid ife
+ p1 p1b p2 p2b pa pab pb pbb paz pazb prst prstb pamp pampb pd pdb avdd vss frontend
xlpf feoutp feoutn outp outn vmid ilpf
+ pa pab pb pbb pa2 pa2b pb2 pb2b p1 p1b p2 p2b plr plrb pd pdb avdd vss lpf
.ends rancap_core
