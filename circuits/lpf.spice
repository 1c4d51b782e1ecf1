* Rancap output filter
.subckt lpf inp inn outp outn vmid ibias
+ pa pab pb pbb pa2 pa2b pb2 pb2b pa2e pa2eb pb2e pb2eb p1 p1b p2 p2b plr plrb pd pdb avdd vss

* input capacitors, double sampled
* the p side dumps into vgn, whose integrator drives outp, so the path does not invert
* Each capacitor dumps in phase 2 of the other chop state, because every
* phase 1 belongs to the autozero of the OTA.
xin1 inp vmid vgn pa2 pa2b pa2e pa2eb pb2 pb2b avdd vss lpf_branch
xin2 inp vmid vgn pb2 pb2b pb2e pb2eb pa2 pa2b avdd vss lpf_branch
xin3 inn vmid vgp pa2 pa2b pa2e pa2eb pb2 pb2b avdd vss lpf_branch
xin4 inn vmid vgp pb2 pb2b pb2e pb2eb pa2 pa2b avdd vss lpf_branch

* damping capacitors, equal to the input ones for unity DC gain
* each samples the opposite output, so the feedback is negative
xdm1 outn vmid vgn pa2 pa2b pa2e pa2eb pb2 pb2b avdd vss lpf_branch
xdm2 outn vmid vgn pb2 pb2b pb2e pb2eb pa2 pa2b avdd vss lpf_branch
xdm3 outp vmid vgp pa2 pa2b pa2e pa2eb pb2 pb2b avdd vss lpf_branch
xdm4 outp vmid vgp pb2 pb2b pb2e pb2eb pa2 pa2b avdd vss lpf_branch

* integrating capacitors, four units a side
xc3p1 vgn outp cap_cmim w=64.33u l=64.33u $ 6.2 pF, 99.5 x 0.25 pF in four units for 200 Hz at 125 kHz
xc3p2 vgn outp cap_cmim w=64.33u l=64.33u $ as xc3p1
xc3p3 vgn outp cap_cmim w=64.33u l=64.33u $ as xc3p1
xc3p4 vgn outp cap_cmim w=64.33u l=64.33u $ as xc3p1
xc3n1 vgp outn cap_cmim w=64.33u l=64.33u $ as xc3p1
xc3n2 vgp outn cap_cmim w=64.33u l=64.33u $ as xc3p1
xc3n3 vgp outn cap_cmim w=64.33u l=64.33u $ as xc3p1
xc3n4 vgp outn cap_cmim w=64.33u l=64.33u $ as xc3p1

* summing-node wiring from the branch rows across the C3 array to the OTA
cw_vgn vgn vss 25f
cw_vgp vgp vss 25f

* reset while the front end settles
xrs1 vgn outp plr plrb avdd vss tg_small
xrs2 vgp outn plr plrb avdd vss tg_small

* hold OUT, the OTA outputs and the common mode in reset
* In reset OUT and the OTA outputs sit at VMID and vcmc at vbcm, the settled
* state of the common-mode loop, so the offset capacitors store no
* common-mode error. Without this the OTA outputs met OUT at 0 V in the first
* phase 2 after power-down, and the offset capacitors turned the slow
* common-mode start-up into steps that drove the folding nodes 0.45 V below
* VSS and the OTA gates 0.34 V below VSS, where ngspice stopped.
xopr drivep outp plr plrb avdd vss tg_small
xonr driven outn plr plrb avdd vss tg_small
xrmp outp vmid plr plrb avdd vss tg_small
xrmn outn vmid plr plrb avdd vss tg_small
xrcm vcmc vbcm plr plrb avdd vss tg_small

* offset storage
xsn vgn storen p2 p2b avdd vss tg_small
xsp vgp storep p2 p2b avdd vss tg_small
xzn vmid storen p1 p1b avdd vss tg_small
xzp vmid storep p1 p1b avdd vss tg_small
xosn storen gaten cap_cmim w=36.5u l=36.5u $ 2 pF, large against the input-pair gates and the switch charge
xosp storep gatep cap_cmim w=36.5u l=36.5u $ as xosn

* integrator amplifier, autozeroed in phase 1
xota gatep gaten drivep driven vcmc vbcm ibias pd pdb avdd vss ota_fc
xazn drivep gaten p1 p1b avdd vss tg_small
xazp driven gatep p1 p1b avdd vss tg_small

* output switches
* OUT floats on C3 and the pin load in phase 1, so the OTA drives it in phase 2 only.
xop drivep outp p2 p2b avdd vss tg_small
xon driven outn p2 p2b avdd vss tg_small

* common-mode loop on the OTA outputs
* It senses the OTA side of the output switches to hold the common mode in the autozero phase.
xcm drivep driven vcmc vmid vbcm p2 p2b p1 p1b avdd vss cmfb_sc
.ends lpf

* One switched capacitor: sample while ps is high, dump into the summing node while pt is high
* Small gates suffice for 0.25 pF within a phase. The reference-side switch
* opens on the early phase (pse), so the charge is frozen on the capacitor
* before the input switch opens and before the front end is released.
.subckt lpf_branch in ref sum ps psb pse pseb pt ptb avdd vss
xs1 in left ps psb avdd vss tg_small
xs2 ref right pse pseb avdd vss tg_small
xd1 ref left pt ptb avdd vss tg_small
xd2 right sum pt ptb avdd vss tg_small
xc left right cap_cmim w=12.86u l=12.86u $ 0.25 pF for the filter kT/C budget
.ends lpf_branch
