* Small transmission gate
.subckt tg_small a b en enb avdd vss
* about 5 kohm at mid-rail and 3.0 V, small enough charge for the CMFB and autozero nodes
xn a en b vss sg13_hv_nmos w=0.6u l=0.45u ng=1
xp a enb b avdd sg13_hv_pmos w=1.2u l=0.40u ng=1
.ends tg_small
