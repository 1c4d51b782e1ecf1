* Rancap front end
.subckt frontend inp inn exc feoutp feoutn vex vmid ibias
+ p1 p1b p2 p2b pa pab pb pbb paz pazb prst prstb pamp pampb pd pdb avdd vss

* input chopper
* Wide gates, because the sensor charge crosses them into up to 12 pF within phase 2.
xchi1 inp xp pa pab avdd vss tg_wide
xchi2 inn xn pa pab avdd vss tg_wide
xchi3 inp xn pb pbb avdd vss tg_wide
xchi4 inn xp pb pbb avdd vss tg_wide

* excitation, wide for the 2 pF sensor and up to 10 pF on EXC
xexc1 vex exc p1 p1b avdd vss tg_wide
xexc2 vmid exc p2 p2b avdd vss tg_wide

* reference capacitors, bottom plates driven
* 1 pF each cancels the common part of the sensor; the bottom plate takes the substrate parasitic
xcrp xp rbot cap_cmim w=25.77u l=25.77u
xcrn xn rbot cap_cmim w=25.77u l=25.77u
xrb1 vss rbot p1 p1b avdd vss tg_wide
xrb2 vmid rbot p2 p2b avdd vss tg_wide

* charge amplifier
xota xp xn op on vcmc vbcm ibias pd pdb avdd vss ota_fc

* feedback capacitors, 1 pF for 3.0 V/pF
xcap xp fbp cap_cmim w=25.77u l=25.77u
xcan xn fbn cap_cmim w=25.77u l=25.77u
xamp1 on fbp pamp pampb avdd vss tg_small
xamp2 op fbn pamp pampb avdd vss tg_small
xrst1 vmid fbp prst prstb avdd vss tg_small
xrst2 vmid fbn prst prstb avdd vss tg_small

* autozero, unity-gain buffer in phase 1, small gates for little injected charge
xaz1 on xp paz pazb avdd vss tg_small
xaz2 op xn paz pazb avdd vss tg_small

* common-mode loop on the input nodes
xcm xp xn vcmc vmid vbcm p1 p1b p2 p2b avdd vss cmfb_sc

* output chopper, small gates for the 1 pF pin and the filter input
xcho1 on feoutp pa pab avdd vss tg_small
xcho2 op feoutn pa pab avdd vss tg_small
xcho3 op feoutp pb pbb avdd vss tg_small
xcho4 on feoutn pb pbb avdd vss tg_small
.ends frontend
