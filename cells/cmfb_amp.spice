* Common-mode feedback amplifier
.subckt cmfb_amp in ref out pd pdb avdd vss

* bias from the sink replica
xnb bias ref vss vss sg13_hv_nmos w=2u l=2u ng=2 $ two sink replica fingers on vbcm, 10 uA
xpb bias bias avdd avdd sg13_hv_pmos w=8u l=2u ng=2 $ two pmos units, long L for mirror accuracy
xpt tail bias avdd avdd sg13_hv_pmos w=16u l=2u ng=4 $ four units, 20 uA tail

* input pair
xpin dump in tail tail sg13_hv_pmos w=20u l=0.5u ng=2 $ moderate inversion, sets the gain against the replica diode
xpref out ref tail tail sg13_hv_pmos w=20u l=0.5u ng=2 $ as the input device

* replica diodes
* The output diode is two sink fingers at 10 uA, the current density of the
* sinks, so the output sits on vbcm when the input does and each sink follows
* it as a 1:4 mirror.
xnout out out vss vss sg13_hv_nmos w=2u l=2u ng=2 $ two sink fingers, low impedance for a fast output pole
xndump dump dump vss vss sg13_hv_nmos w=2u l=2u ng=2 $ as the output diode, equal drain voltages

* power-down clamp
xppd bias pdb avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1 $ minimum size, leakage only
.ends cmfb_amp
