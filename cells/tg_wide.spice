* Wide transmission gate
.subckt tg_wide a b en enb avdd vss
* about 750 ohm at mid-rail, so 12 pF on a chopper or excitation node settles in 9 ns per tau
xn a en b vss sg13_hv_nmos w=4u l=0.45u ng=2
xp a enb b avdd sg13_hv_pmos w=8u l=0.40u ng=2
.ends tg_wide
