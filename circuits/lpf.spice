* Rancap output filter
.subckt lpf inp inn outp outn vmid ibias
+ pa pab pb pbb pa2 pa2b pb2 pb2b pa2e pa2eb pb2e pb2eb p1 p1b p2 p2b plr plrb pd pdb avdd vss

* input capacitors, double sampled, 0.25 pF for the filter kT/C budget
* the p side dumps into vgn, whose integrator drives outp, so the path does not invert
xin1 inp vmid vgn pa2 pa2b pa2e pa2eb pb pbb avdd vss lpf_branch
xin2 inp vmid vgn pb2 pb2b pb2e pb2eb pa pab avdd vss lpf_branch
xin3 inn vmid vgp pa2 pa2b pa2e pa2eb pb pbb avdd vss lpf_branch
xin4 inn vmid vgp pb2 pb2b pb2e pb2eb pa pab avdd vss lpf_branch

* damping capacitors, equal to the input ones for unity DC gain
* each samples the opposite output, so the feedback is negative
xdm1 outn vmid vgn pa2 pa2b pa2e pa2eb pb pbb avdd vss lpf_branch
xdm2 outn vmid vgn pb2 pb2b pb2e pb2eb pa pab avdd vss lpf_branch
xdm3 outp vmid vgp pa2 pa2b pa2e pa2eb pb pbb avdd vss lpf_branch
xdm4 outp vmid vgp pb2 pb2b pb2e pb2eb pa pab avdd vss lpf_branch

* integrating capacitors, 99.5 x 0.25 pF for 200 Hz at 125 kHz, four units each
xc3p1 vgn outp cap_cmim w=64.33u l=64.33u
xc3p2 vgn outp cap_cmim w=64.33u l=64.33u
xc3p3 vgn outp cap_cmim w=64.33u l=64.33u
xc3p4 vgn outp cap_cmim w=64.33u l=64.33u
xc3n1 vgp outn cap_cmim w=64.33u l=64.33u
xc3n2 vgp outn cap_cmim w=64.33u l=64.33u
xc3n3 vgp outn cap_cmim w=64.33u l=64.33u
xc3n4 vgp outn cap_cmim w=64.33u l=64.33u

* reset while the front end settles
xrs1 vgn outp plr plrb avdd vss tg_small
xrs2 vgp outn plr plrb avdd vss tg_small

* chopped integrator amplifier
xchi1 vgp ip pa pab avdd vss tg_small
xchi2 vgn in pa pab avdd vss tg_small
xchi3 vgp in pb pbb avdd vss tg_small
xchi4 vgn ip pb pbb avdd vss tg_small
xota ip in op on vcmc vbcm ibias pd pdb avdd vss ota_fc
xcho1 op outp pa pab avdd vss tg_small
xcho2 on outn pa pab avdd vss tg_small
xcho3 on outp pb pbb avdd vss tg_small
xcho4 op outn pb pbb avdd vss tg_small

* common-mode loop on the outputs
xcm outp outn vcmc vmid vbcm p2 p2b p1 p1b avdd vss cmfb_sc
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
xc left right cap_cmim w=12.86u l=12.86u
.ends lpf_branch
