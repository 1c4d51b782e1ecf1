* Non-overlapping clocks

* inverter, minimum hv sizes with the pmos twice as wide for equal edges
.subckt cn_inv a y avdd vss nwidth=0.3u pwidth=0.6u nlength=0.45u plength=0.4u
xn y a vss vss sg13_hv_nmos w={nwidth} l={nlength}
xp y a avdd avdd sg13_hv_pmos w={pwidth} l={plength}
.ends cn_inv

* two-input nor
.subckt cn_nor2 a b y avdd vss
xna y a vss vss sg13_hv_nmos w=0.3u l=0.45u
xnb y b vss vss sg13_hv_nmos w=0.3u l=0.45u
* series pmos twice as wide
xpa m a avdd avdd sg13_hv_pmos w=1.2u l=0.4u
xpb y b m avdd sg13_hv_pmos w=1.2u l=0.4u
.ends cn_nor2

* two-input nand, series nmos twice as wide
.subckt cn_nand2 a b y avdd vss
xna y a m vss sg13_hv_nmos w=0.6u l=0.45u
xnb m b vss vss sg13_hv_nmos w=0.6u l=0.45u
xpa y a avdd avdd sg13_hv_pmos w=0.6u l=0.4u
xpb y b avdd avdd sg13_hv_pmos w=0.6u l=0.4u
.ends cn_nand2

* delay of six stages, non-inverting
* Five 4 um long stages set the gap and the early lead, 12 to 19 ns over
* the corners and 9.5 to 16 ns at the crossings (clock bench), and the last
* stage restores a fast edge. A single slower ramp into one
* inverter, or longer stages, stopped ngspice with 'timestep too small' at
* the restoring edge.
.subckt cn_delay a y avdd vss
x1 a d1 avdd vss cn_inv nlength=4u plength=4u
x2 d1 d2 avdd vss cn_inv nlength=4u plength=4u
x3 d2 d3 avdd vss cn_inv nlength=4u plength=4u
x4 d3 d4 avdd vss cn_inv nlength=4u plength=4u
x5 d4 d5 avdd vss cn_inv nlength=4u plength=4u
x6 d5 y avdd vss cn_inv
.ends cn_delay

* output pair from an active-low node
* 1 um and 2 um devices drive up to 0.3 pF of switch gates in a few ns
.subckt cn_drv n x xb avdd vss
xtrue n x avdd vss cn_inv nwidth=1u pwidth=2u
xcomp x xb avdd vss cn_inv nwidth=1u pwidth=2u
.ends cn_drv

.subckt clk_nonoverlap sclk chop az lrst pda p1 p1b p2 p2b pa pab pb pbb pa2 pa2b pb2 pb2b pa2e pa2eb pb2e pb2eb paz pazb prst prstb pamp pampb plr plrb pd pdb avdd vss

* force phase 1 in power-down
xsb sclk pda sb avdd vss cn_nor2
xs sb s avdd vss cn_inv

* phase cores, each waits for the other phase at its pin
xc1 sb p2 c1 avdd vss cn_nor2
xc2 s p1 c2 avdd vss cn_nor2
xd1 c1 d1 avdd vss cn_delay
xd2 c2 d2 avdd vss cn_delay

* phases follow the delayed cores, the early phase 2 falls with its core
xn1 d1 n1 avdd vss cn_inv
xn2 d2 n2 avdd vss cn_inv
xp1 n1 p1 p1b avdd vss cn_drv
xp2 n2 p2 p2b avdd vss cn_drv
xn2e c2 d2 n2e avdd vss cn_nand2
* minimum inverter, it drives two nand inputs
xp2e n2e p2e avdd vss cn_inv

* chop latch, cleared in power-down, open in phase 1
xchb chop chopb avdd vss cn_inv
xche chopb pda che avdd vss cn_nor2
xcheb che cheb avdd vss cn_inv
xenn c1 d1 enn avdd vss cn_nand2
xen enn en avdd vss cn_inv
xsn che en sn avdd vss cn_nand2
xrn cheb en rn avdd vss cn_nand2
xq sn qb q avdd vss cn_nand2
xqb rn q qb avdd vss cn_nand2

* delay the latched chop state
* The chop edges fall two delays after phase 1 starts (19 to 36 ns over the
* corners and crossings), once EXC, the C_R bottoms and the autozero have
* moved, so the chop edge never adds to their step on the input nodes. The
* delay follows the latch, not its enable, so it switches only when CHOP
* changes, once every eight samples, and adds no edges to the other samples.
xqm q qm avdd vss cn_delay
xqd qm qd avdd vss cn_delay
xqdb qd qdb avdd vss cn_inv

* chop phases, break before make at the pins
xpan qd pb pan avdd vss cn_nor2
xpbn qdb pa pbn avdd vss cn_nor2
xpani pan pani avdd vss cn_inv
xpbni pbn pbni avdd vss cn_inv
xpa pani pa pab avdd vss cn_drv
xpb pbni pb pbb avdd vss cn_drv

* chop phases gated by phase 2
xpa2n pan d2 pa2n avdd vss cn_nand2
xpb2n pbn d2 pb2n avdd vss cn_nand2
xpa2 pa2n pa2 pa2b avdd vss cn_drv
xpb2 pb2n pb2 pb2b avdd vss cn_drv

* early chop phases for the filter's bottom-plate switches
xpa2en pan p2e pa2en avdd vss cn_nand2
xpb2en pbn p2e pb2en avdd vss cn_nand2
xpa2e pa2en pa2e pa2eb avdd vss cn_drv
xpb2e pb2en pb2e pb2eb avdd vss cn_drv

* autozero, reset and amplification phases
xazb az azb avdd vss cn_inv
xpazn c1 d1 az pazn avdd vss cn_paz
xprstn d1 az prstn avdd vss cn_nor2
xpampn d2 azb pampn avdd vss cn_nand2
xpaz pazn paz pazb avdd vss cn_drv
xprst prstn prst prstb avdd vss cn_drv
xpamp pampn pamp pampb avdd vss cn_drv

* filter reset and power-down
xplrn lrst pda plrn avdd vss cn_nor2
xpdn pda pdn avdd vss cn_inv
xplr plrn plr plrb avdd vss cn_drv
xpd pdn pd pdb avdd vss cn_drv
.ends clk_nonoverlap

* not (c1 and d1 or az), the autozero phase from the early phase 1
* nmos series pair and pmos pair twice the minimum, like cn_nand2 and cn_nor2
.subckt cn_paz c1 d1 az y avdd vss
xna y c1 m vss sg13_hv_nmos w=0.6u l=0.45u
xnb m d1 vss vss sg13_hv_nmos w=0.6u l=0.45u
xnc y az vss vss sg13_hv_nmos w=0.3u l=0.45u
xpa k c1 avdd avdd sg13_hv_pmos w=1.2u l=0.4u
xpb k d1 avdd avdd sg13_hv_pmos w=1.2u l=0.4u
xpc y az k avdd sg13_hv_pmos w=1.2u l=0.4u
.ends cn_paz
