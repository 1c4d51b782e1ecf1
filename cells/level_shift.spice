* Level shifter
.subckt level_shift in out latch outb dvdd avdd vss

* input inverter on dvdd
* near minimum, it drives one hv gate
xninv inb in vss vss sg13_lv_nmos w=0.5u l=0.13u
xpinv inb in dvdd dvdd sg13_lv_pmos w=1u l=0.13u

* cross-coupled core
* outb is the core node opposite latch. The static trim lines take it as
* their complement; a clock line must not load it.
* The latch port follows the input like out, and its falling edge comes
* straight from a wide pull-down, two stages ahead of out. Its rising edge
* is slow, so it must only feed a gate that waits on its falling edge.
* Plain hv pull-downs, made wide because they see only dvdd on the gate
* (112 uA for 3 um at ss, -40 C, 1.08 V against 21 uA from the load pmos
* at 3.6 V). An lv pull-down under an hv cascode gains no drive here,
* since the cascode gate at dvdd leaves it the same 1.08 V.
xnset outb in vss vss sg13_hv_nmos w=3u l=0.45u ng=2
xnrst latch inb vss vss sg13_hv_nmos w=3u l=0.45u ng=2
* long and narrow so the pull-downs always win
xpset latch outb avdd avdd sg13_hv_pmos w=0.3u l=2u
xprst outb latch avdd avdd sg13_hv_pmos w=0.3u l=2u

* output inverter
* small, it drives one clk_nonoverlap input
xnout out outb vss vss sg13_hv_nmos w=0.3u l=0.45u
xpout out outb avdd avdd sg13_hv_pmos w=0.6u l=0.4u
.ends level_shift
