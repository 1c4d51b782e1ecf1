* Non-overlapping clocks

* inverter, minimum hv sizes with the pmos twice as wide for equal edges
.subckt cn_inv a y avdd vss nwidth=0.3u pwidth=0.6u nlength=0.45u plength=0.4u
xn y a vss vss sg13_hv_nmos w={nwidth} l={nlength}
xp y a avdd avdd sg13_hv_pmos w={pwidth} l={plength}
.ends cn_inv

* two-input nor, series pmos four times as wide
.subckt cn_nor2 a b y avdd vss nwidth=0.3u pwidth=1.2u
xna y a vss vss sg13_hv_nmos w={nwidth} l=0.45u
xnb y b vss vss sg13_hv_nmos w={nwidth} l=0.45u
xpa m a avdd avdd sg13_hv_pmos w={pwidth} l=0.4u
xpb y b m avdd sg13_hv_pmos w={pwidth} l=0.4u
.ends cn_nor2

* three-input nor
.subckt cn_nor3 a b c y avdd vss
xna y a vss vss sg13_hv_nmos w=0.3u l=0.45u
xnb y b vss vss sg13_hv_nmos w=0.3u l=0.45u
xnc y c vss vss sg13_hv_nmos w=0.3u l=0.45u
xpa m a avdd avdd sg13_hv_pmos w=1.8u l=0.4u
xpb k b m avdd sg13_hv_pmos w=1.8u l=0.4u
xpc y c k avdd sg13_hv_pmos w=1.8u l=0.4u
.ends cn_nor3

* two-input nand, series nmos twice as wide
.subckt cn_nand2 a b y avdd vss
xna y a m vss sg13_hv_nmos w=0.6u l=0.45u
xnb m b vss vss sg13_hv_nmos w=0.6u l=0.45u
xpa y a avdd avdd sg13_hv_pmos w=0.6u l=0.4u
xpb y b avdd avdd sg13_hv_pmos w=0.6u l=0.4u
.ends cn_nand2

* three-input nand, series nmos three times as wide
.subckt cn_nand3 a b c y avdd vss nwidth=0.9u pwidth=0.6u
xna y a m vss sg13_hv_nmos w={nwidth} l=0.45u
xnb m b k vss sg13_hv_nmos w={nwidth} l=0.45u
xnc k c vss vss sg13_hv_nmos w={nwidth} l=0.45u
xpa y a avdd avdd sg13_hv_pmos w={pwidth} l=0.4u
xpb y b avdd avdd sg13_hv_pmos w={pwidth} l=0.4u
xpc y c avdd avdd sg13_hv_pmos w={pwidth} l=0.4u
.ends cn_nand3

* not (c1 and p1 or az), the autozero phase from the early phase 1
* Sized to drive the pazb line itself.
.subckt cn_paz c1 p1 az y avdd vss
xna y c1 m vss sg13_hv_nmos w=2u l=0.45u
xnb m p1 vss vss sg13_hv_nmos w=2u l=0.45u
xnc y az vss vss sg13_hv_nmos w=1u l=0.45u
xpa k c1 avdd avdd sg13_hv_pmos w=4u l=0.4u
xpb k p1 avdd avdd sg13_hv_pmos w=4u l=0.4u
xpc y az k avdd sg13_hv_pmos w=4u l=0.4u
.ends cn_paz

* delay of three 4 um stages, inverting
* Three stages hold the gap and the early lead above 5 ns at the fastest
* crossing. Longer stages or a single slow ramp stopped ngspice with
* 'timestep too small' in earlier versions, so the delay stays a chain of
* moderate edges.
.subckt cn_delay3 a y avdd vss
x1 a d1 avdd vss cn_inv nlength=4u plength=4u
x2 d1 d2 avdd vss cn_inv nlength=4u plength=4u
x3 d2 y avdd vss cn_inv nwidth=0.6u pwidth=1.2u nlength=4u plength=4u
.ends cn_delay3

* loaded 4 um stage for the chop delay
* A 20 fF MIM load doubles the stage delay at the cost of no transistor.
.subckt cn_slow a y avdd vss
x1 a y avdd vss cn_inv nlength=4u plength=4u
xc y vss cap_cmim w=3.6u l=3.6u
.ends cn_slow

.subckt clk_nonoverlap sclk sclkl chop az lrst pda p1 p1b p2 p2b pa pab pb pbb pa2 pa2b pb2 pb2b pa2e pa2eb pb2e pb2eb paz pazb prst prstb pamp pampb plr plrb pd pdb ppre ppreb avdd vss

* phase cores, phase 1 forced in power-down
* Each core waits for the other phase line itself, so the gap holds
* whatever the line load. The phase-1 core takes the falling edge of CLK
* from the level shifter's latch node, two stages ahead of sclk.
xsb sclkl pda sb avdd vss cn_nor2
xc1 sb p2 c1 avdd vss cn_nor2
xc2 sclk pda p1 c2 avdd vss cn_nor3

* phase delays
xd1 c1 l3 avdd vss cn_delay3
xd2 c2 m3 avdd vss cn_delay3

* phase lines
* 1 um and 2 um devices drive up to 0.3 pF of switch gates in a few ns
xp1 l3 p1 avdd vss cn_inv nwidth=1u pwidth=2u
xp1b p1 p1b avdd vss cn_inv nwidth=1u pwidth=2u
xp2 m3 p2 avdd vss cn_inv nwidth=1u pwidth=2u
xp2b p2 p2b avdd vss cn_inv nwidth=1u pwidth=2u

* phase-2 lines, driven from the same node as p2
xpa2 m3 pab pa2 avdd vss cn_nor2 nwidth=1u pwidth=4u
xpb2 m3 pbb pb2 avdd vss cn_nor2 nwidth=1u pwidth=4u
xpamp m3 az pamp avdd vss cn_nor2 nwidth=1u pwidth=4u
xpa2b pa2 pa2b avdd vss cn_inv nwidth=1u pwidth=2u
xpb2b pb2 pb2b avdd vss cn_inv nwidth=1u pwidth=2u
xpampb pamp pampb avdd vss cn_inv nwidth=1u pwidth=2u

* early phase 2 for the filter's bottom-plate switches
* It falls with the phase-2 core, three stages before pa2 and pamp.
xpa2eb c2 p2 pa pa2eb avdd vss cn_nand3 nwidth=3u pwidth=2u
xpb2eb c2 p2 pb pb2eb avdd vss cn_nand3 nwidth=3u pwidth=2u
xpa2e pa2eb pa2e avdd vss cn_inv nwidth=1u pwidth=2u
xpb2e pb2eb pb2e avdd vss cn_inv nwidth=1u pwidth=2u

* autozero, falling with the phase-1 core ahead of phase 1
xpazb c1 p1 az pazb avdd vss cn_paz
xpaz pazb paz avdd vss cn_inv nwidth=1u pwidth=2u

* reset of C_A, phase 1 or az
xprstb p1 az prstb avdd vss cn_nor2 nwidth=1u pwidth=4u
xprst prstb prst avdd vss cn_inv nwidth=1u pwidth=2u

* chop latch, open in phase 1
* No clear is needed, because the sequencer holds CHOP low while PD is high
* and phase 1 is forced then, so the latch follows it.
xchb chop chopb avdd vss cn_inv
xsn chop p1 sn avdd vss cn_nand2
xrn chopb p1 rn avdd vss cn_nand2
xq sn qb q avdd vss cn_nand2
xqb rn q qb avdd vss cn_nand2

* delay the latched chop state
* The chop edges fall well after phase 1 starts, once EXC, the C_R bottoms
* and the autozero have moved. The delay follows the latch, so it switches
* only when CHOP changes.
xqd1 q q1 avdd vss cn_slow
xqd2 q1 q2 avdd vss cn_slow
xqd3 q2 q3 avdd vss cn_slow
xqd4 q3 q4 avdd vss cn_slow
xqd5 q4 q5 avdd vss cn_slow
xqd q5 qd avdd vss cn_inv
xqdb qd qdb avdd vss cn_inv

* chop phases, break before make at the lines
xpan qd pb pan avdd vss cn_nor2
xpbn qdb pa pbn avdd vss cn_nor2
xpab pan pab avdd vss cn_inv nwidth=1u pwidth=2u
xpa pab pa avdd vss cn_inv nwidth=1u pwidth=2u
xpbb pbn pbb avdd vss cn_inv nwidth=1u pwidth=2u
xpb pbb pb avdd vss cn_inv nwidth=1u pwidth=2u

* filter reset and power-down
xplrb lrst pda plrb avdd vss cn_nor2 nwidth=1u pwidth=4u
xplr plrb plr avdd vss cn_inv nwidth=1u pwidth=2u
xpdb pda pdb avdd vss cn_inv nwidth=1u pwidth=2u
xpd pdb pd avdd vss cn_inv nwidth=1u pwidth=2u

* preset of the front end's common mode, high with az
* Its edges wait on no phase: az falls at the start of a phase 1, and the
* preset switches may open at any time in that phase.
* 1 um and 2 um as the other line drivers, for three tg_small gates and
* about 20 fF of wire on each line.
xppreb az ppreb avdd vss cn_inv nwidth=1u pwidth=2u
xppre ppreb ppre avdd vss cn_inv nwidth=1u pwidth=2u
.ends clk_nonoverlap
