* Mid-supply reference
.subckt vref vex vmid ibuf pd pdb avdd vss tapscale=1

* Divider switch
* 20u of PMOS keeps the switch under 0.1% of the 300 kohm upper leg
xsp vex pd top avdd sg13_hv_pmos w=20u l=0.4u ng=4
xsn vex pdb top vss sg13_hv_nmos w=4u l=0.45u ng=1

* Divider, about 5 uA from VEX
* 1u wide legs with three bends each, so the halves match and the node noise stays low
xrtop top vdiv vss rppd w=1u l=288u b=3
xrbot vdiv vss vss rppd w=1u l=288u b=3
xcdiv vdiv vss cap_cmim w=36u l=36u

* Tail from the ibuf diode, 1:1, long for output resistance
xnb ibuf ibuf vss vss sg13_hv_nmos w=4u l=2u ng=1
xnt tail ibuf vss vss sg13_hv_nmos w=4u l=2u ng=1

* Input pair
* wide for weak inversion at 2.5 uA, where gm per current is highest
xin1 d1 vdiv tail vss sg13_hv_nmos w=10u l=1u ng=2
xin2 d2 fb tail vss sg13_hv_nmos w=10u l=1u ng=2

* Feedback tap, about 150 ohm
* the stability bench sets tapscale=1000 (about 50 Mohm, still under 1 fF) to open the loop here
xrfb vmid fb vss rppd w={4u/tapscale} l={2u*tapscale}

* Loads with resistive common-mode feedback, 300 kohm per side
* the resistors set the gain for differential current and leave the quiescent
* point to the diode-like loads, so the output devices swing far beyond their
* bias current when VMID is kicked. More resistance costs phase margin at ss_cold.
xl1 d1 cm avdd avdd sg13_hv_pmos w=4u l=1u ng=1
xl2 d2 cm avdd avdd sg13_hv_pmos w=4u l=1u ng=1
xr1 d1 cm vss rppd w=0.5u l=144u b=3
xr2 d2 cm vss rppd w=0.5u l=144u b=3

* Source side, three times a load, 7.5 uA
xsrc vmid d1 avdd avdd sg13_hv_pmos w=12u l=1u ng=3

* Sink side through a 1:1 NMOS mirror, 7.5 uA
xsnkp x7 d2 avdd avdd sg13_hv_pmos w=12u l=1u ng=3
xsnkd x7 x7 vss vss sg13_hv_nmos w=4u l=1u ng=2
xsnk vmid x7 vss vss sg13_hv_nmos w=4u l=1u ng=2

* Decoupling, 6 x 7.35 pF
* the charge from EXC lands here first and sets the size of the kick, and the
* kit's MIM cell stops at 8 pF
xcd1 vmid vss cap_cmim w=70u l=70u
xcd2 vmid vss cap_cmim w=70u l=70u
xcd3 vmid vss cap_cmim w=70u l=70u
xcd4 vmid vss cap_cmim w=70u l=70u
xcd5 vmid vss cap_cmim w=70u l=70u
xcd6 vmid vss cap_cmim w=70u l=70u

* Power-down clamps, minimum size except the VMID clamp, which empties 44 pF
xcvm vmid pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xcib ibuf pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xctl tail pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xcx7 x7 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xccm cm pdb avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1

.ends vref
