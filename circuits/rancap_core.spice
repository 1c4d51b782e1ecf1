* Rancap analog core
.subckt rancap_core avdd vss dvdd vex ibias exc inp inn feoutp feoutn outp outn
+ sclk chop az lrst pda trim0 trim1 trim2 trim3 trim4 trim5 trim6 trim7

* level shifters
xls1 sclk sclk_h sclk_l xls1_outb dvdd avdd vss level_shift
xls2 chop chop_h chop_l xls2_outb dvdd avdd vss level_shift
xls3 az az_h az_l xls3_outb dvdd avdd vss level_shift
xls4 lrst lrst_h lrst_l xls4_outb dvdd avdd vss level_shift
xls5 pda pda_h pda_l xls5_outb dvdd avdd vss level_shift

* trim code, static during a conversion
xlt0 trim0 tm0 tm0_latch tm0b dvdd avdd vss level_shift
xlt1 trim1 tm1 tm1_latch tm1b dvdd avdd vss level_shift
xlt2 trim2 tm2 tm2_latch tm2b dvdd avdd vss level_shift
xlt3 trim3 tm3 tm3_latch tm3b dvdd avdd vss level_shift
xlt4 trim4 tm4 tm4_latch tm4b dvdd avdd vss level_shift
xlt5 trim5 tm5 tm5_latch tm5b dvdd avdd vss level_shift
xlt6 trim6 tm6 tm6_latch tm6b dvdd avdd vss level_shift
xlt7 trim7 ts ts_latch tsb dvdd avdd vss level_shift

* phases
xclk sclk_h sclk_l chop_h az_h lrst_h pda_h p1 p1b p2 p2b
+ pa pab pb pbb pa2 pa2b pb2 pb2b pa2e pa2eb pb2e pb2eb paz pazb prst prstb pamp pampb plr plrb pd pdb ppre ppreb
+ avdd vss clk_nonoverlap

* bias and references
xbias ibias ife ilpf ivmid pd pdb avdd vss bias_gen
xref vex vmid ivmid pd pdb avdd vss vref

* signal path
xfe inp inn exc feoutp feoutn vex vmid ife
+ p1 p1b p2 p2b pa pab pb pbb paz pazb prst prstb pamp pampb pd pdb ppre ppreb
+ tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm0b tm1b tm2b tm3b tm4b tm5b tm6b ts tsb avdd vss frontend
xlpf feoutp feoutn outp outn vmid ilpf
+ pa pab pb pbb pa2 pa2b pb2 pb2b pa2e pa2eb pb2e pb2eb p1 p1b p2 p2b plr plrb pd pdb avdd vss lpf

* estimated wire loads
* About 0.1 fF per um of metal 2 or 3 over the macro's 400 by 300 um plan.
* The phase lines run from the clock generator across the front end and the
* filter, about 400 um each. The drawn blocks lose these.
cw_inp inp vss 20f
cw_inn inn vss 20f
cw_exc exc vss 20f
cw_vmid vmid vss 60f
cw_feoutp feoutp vss 30f
cw_feoutn feoutn vss 30f
cw_outp outp vss 20f
cw_outn outn vss 20f
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_pa pa vss 40f
cw_pab pab vss 40f
cw_pb pb vss 40f
cw_pbb pbb vss 40f
cw_pa2 pa2 vss 40f
cw_pa2b pa2b vss 40f
cw_pb2 pb2 vss 40f
cw_pb2b pb2b vss 40f
cw_pa2e pa2e vss 40f
cw_pa2eb pa2eb vss 40f
cw_pb2e pb2e vss 40f
cw_pb2eb pb2eb vss 40f
cw_paz paz vss 40f
cw_pazb pazb vss 40f
cw_prst prst vss 40f
cw_prstb prstb vss 40f
cw_pamp pamp vss 40f
cw_pampb pampb vss 40f
cw_plr plr vss 40f
cw_plrb plrb vss 40f
cw_ppre ppre vss 20f
cw_ppreb ppreb vss 20f
.ends rancap_core
