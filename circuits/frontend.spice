* Rancap front end
.subckt frontend inp inn exc feoutp feoutn vex vmid ibias
+ p1 p1b p2 p2b pa pab pb pbb paz pazb prst prstb pamp pampb pd pdb ppre ppreb
+ tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm0b tm1b tm2b tm3b tm4b tm5b tm6b ts tsb avdd vss

* input chopper
* Wide gates, because the sensor charge crosses them into up to 12 pF within phase 2.
xchi1 inp xp pa pab avdd vss tg_wide
xchi2 inn xn pa pab avdd vss tg_wide
xchi3 inp xn pb pbb avdd vss tg_wide
xchi4 inn xp pb pbb avdd vss tg_wide

* excitation, wide for the 2 pF sensor and up to 10 pF on EXC
* EXC rests at VMID in phase 1 and falls to VSS in phase 2. Both ends of phase 2
* then sit on a supply, and the charge of EXC moves VMID during the autozero,
* not while the sample settles.
xexc1 vmid exc p1 p1b avdd vss tg_wide
xexc2 vss exc p2 p2b avdd vss tg_wide

* C_A, C_R and the trim arrays
* C_R bottom plates are driven from VMID to VEX and take the substrate parasitic.
xcaps xp xn fbp fbn rbot inp inn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 vss fe_caps

* zero-point trim
* The selected groups of one array follow the C_R bottom plate (VMID to VEX)
* and those of the other follow EXC (VMID to VSS), so the differential charge
* is VEX times the code's capacitance and the common mode cancels.
xtrim tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 rbot exc vmid
+ tm0 tm1 tm2 tm3 tm4 tm5 tm6 tm0b tm1b tm2b tm3b tm4b tm5b tm6b ts tsb avdd vss trim_switch

* bottom-plate switches
* Small gates give the bottom plates a time constant of about 10 ns, close to
* EXC with 10 pF. A fast bottom edge ahead of the sensor charge, which also
* crosses the input chopper, kicks the input common mode and the CMFB control.
xrb1 vmid rbot p1 p1b avdd vss tg_small
xrb2 vex rbot p2 p2b avdd vss tg_small

* charge amplifier
xota xp xn op on vcmc vbcm ibias pd pdb avdd vss ota_fc

* feedback switches
xamp1 on fbp pamp pampb avdd vss tg_small
xamp2 op fbn pamp pampb avdd vss tg_small
xrst1 vmid fbp prst prstb avdd vss tg_small
xrst2 vmid fbn prst prstb avdd vss tg_small

* autozero, unity-gain buffer in phase 1, small gates for little injected charge
xaz1 on xp paz pazb avdd vss tg_small
xaz2 op xn paz pazb avdd vss tg_small

* common-mode loop on the input nodes
* The amplifier takes the sink gates off the sense capacitors and raises the
* loop gain 1.7 times. Without it the loop settles with about 260 ns at 10 pF,
* too slow for the common-mode charge that C_R leaves at the MIM corners.
xcm xp xn cmsense vmid vbcm p1 p1b p2 p2b avdd vss cmfb_sc
xcma cmsense vbcm vcmc pd pdb avdd vss cmfb_amp

* common-mode preset while az is high
* The OTA outputs, and through the closed autozero switches the input nodes,
* sit at VMID while the loop's sense node sits at vbcm, so the sense
* capacitors start from the settled state of the loop. Without it the sense
* capacitors charge from the supply ramp, the input common mode stood about
* 0.25 V low when az fell, and the refresh capacitors of equal size took it
* only halfway in at each sample. The switches sit on the OTA outputs, not on the input nodes, and
* open in phase 1 while the autozero holds the input nodes on the outputs.
* Small gates as the C_A reset: they only hold a DC level, and little
* channel charge lands on the sense node when they open.
xpre1 on vmid ppre ppreb avdd vss tg_small
xpre2 op vmid ppre ppreb avdd vss tg_small
xpre3 cmsense vbcm ppre ppreb avdd vss tg_small

* output chopper, small gates for the 1 pF pin and the filter input
xcho1 on feoutp pa pab avdd vss tg_small
xcho2 op feoutn pa pab avdd vss tg_small
xcho3 op feoutp pb pbb avdd vss tg_small
xcho4 on feoutn pb pbb avdd vss tg_small

* estimated wire loads
* The input nodes run about 150 um from the input chopper to the OTA, on
* metal 2 or 3 at about 0.1 fF per um.
cw_xp xp vss 15f
cw_xn xn vss 15f
.ends frontend
