Rancap clock path: gaps, early leads and chop edges
.include benches/lib/supplies.spice

.option method=gear reltol=8e-5 rshunt=1e12 klu
xsup avdd dvdd vex ibias bench_supplies

* sequencer outputs through the bench drivers
* CHOP changes 5 ns after CLK rises, as the sequencer output does
xdclk clk_raw sclk bench_driver
xdchop chop_raw chop bench_driver
vclk clk_raw 0 pulse(0 {dvdd} 0 2n 2n 998n 2u)
vchop chop_raw 0 pulse(0 {dvdd} 2.005u 2n 2n 1.998u 4u)
vaz az 0 0
vlrst lrst 0 0
vpda pda 0 0

* level shifters and phases
xls1 sclk sclk_h sclk_l xls1_outb dvdd avdd 0 level_shift
xls2 chop chop_h chop_l xls2_outb dvdd avdd 0 level_shift
xls3 az az_h az_l xls3_outb dvdd avdd 0 level_shift
xls4 lrst lrst_h lrst_l xls4_outb dvdd avdd 0 level_shift
xls5 pda pda_h pda_l xls5_outb dvdd avdd 0 level_shift
xclk sclk_h sclk_l chop_h az_h lrst_h pda_h p1 p1b p2 p2b
+ pa pab pb pbb pa2 pa2b pb2 pb2b pa2e pa2eb pb2e pb2eb paz pazb prst prstb pamp pampb plr plrb pd pdb ppre ppreb
+ avdd 0 clk_nonoverlap

* phase-line loads, 40 fF of wire and about 40 fF of switch gates
cl1 p1 0 80f
cl2 p1b 0 80f
cl3 p2 0 80f
cl4 p2b 0 80f
cl5 pa 0 80f
cl6 pab 0 80f
cl7 pb 0 80f
cl8 pbb 0 80f
cl9 pa2 0 80f
cl10 pa2b 0 80f
cl11 pb2 0 80f
cl12 pb2b 0 80f
cl13 pa2e 0 80f
cl14 pa2eb 0 80f
cl15 pb2e 0 80f
cl16 pb2eb 0 80f
cl17 paz 0 80f
cl18 pazb 0 80f
cl19 pamp 0 80f
cl20 pampb 0 80f

.control
set num_threads=1
save p1 p2 pa pb pa2 pb2 pa2e pb2e pamp avdd
tran 20n 10u uic

* gaps at half AVDD, in the fourth period
let half = 0.5 * v(avdd)[length(v(avdd)) - 1]
meas tran p1_rise when v(p1)=half rise=1 td=5.5u
meas tran p2_fall when v(p2)=half fall=1 td=5.5u
meas tran p1_fall when v(p1)=half fall=1 td=6.5u
meas tran p2_rise when v(p2)=half rise=1 td=6.5u
let gap_21 = (p1_rise - p2_fall) * 1e9
let gap_12 = (p2_rise - p1_fall) * 1e9
echo "gap_ns = $&gap_21"
echo "gap_ns = $&gap_12"

* early lead of the filter's bottom-plate phase before pa2 and pamp
meas tran pa2_fall when v(pa2)=half fall=1 td=5u
meas tran pa2e_fall when v(pa2e)=half fall=1 td=5u
meas tran pamp_fall when v(pamp)=half fall=1 td=5u
let lead_a = (pa2_fall - pa2e_fall) * 1e9
let lead_amp = (pamp_fall - pa2e_fall) * 1e9
echo "early_lead_ns = $&lead_a"
echo "early_lead_ns = $&lead_amp"

* chop edges after the start of phase 1, both directions
meas tran p1_rise_b when v(p1)=half rise=1 td=5.5u
meas tran pb_rise when v(pb)=half rise=1 td=5.5u
meas tran p1_rise_a when v(p1)=half rise=1 td=7.5u
meas tran pa_rise when v(pa)=half rise=1 td=7.5u
let chop_b = (pb_rise - p1_rise_b) * 1e9
let chop_a = (pa_rise - p1_rise_a) * 1e9
echo "chop_delay_ns = $&chop_b"
echo "chop_delay_ns = $&chop_a"
.endc
.end
