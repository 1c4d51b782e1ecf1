* Folded-cascode OTA
.subckt ota_fc inp inn outp outn vcmc vbcm ibias pd pdb avdd vss

* bias reference
xnref ibias ibias vss vss sg13_hv_nmos w=4u l=4u ng=4 $ four units, long L for mirror accuracy
xnmp vbp ibias vss vss sg13_hv_nmos w=1u l=4u ng=1 $ one unit, ibias/4 into the pmos reference
xnpc vbpc ibias vss vss sg13_hv_nmos w=1u l=4u ng=1 $ one unit, ibias/4 into the pmos cascode diode
xpref vbp vbp avdd avdd sg13_hv_pmos w=4u l=2u ng=1 $ pmos unit, gm/Id about 7 for low load noise

* cascode gate diodes
* The narrow diodes run at a large overdrive, so the folding nodes sit about
* 0.55 V above VSS and the load drains about 0.45 V below AVDD.
xpnc vbnc vbp avdd avdd sg13_hv_pmos w=4u l=2u ng=1 $ one pmos unit
xnncd vbnc vbnc vss vss sg13_hv_nmos w=0.7u l=8u ng=1 $ sets the sink drain voltage
xppcd vbpc vbpc avdd avdd sg13_hv_pmos w=1u l=3u ng=1 $ sets the load drain voltage

* sink replica for vbcm
* Two pmos units feed one sink finger, the current density of a sink that carries
* half the tail plus one load, so vcmc sits on vbcm when the currents balance.
xpcm vbcm vbp avdd avdd sg13_hv_pmos w=8u l=2u ng=2 $ two pmos units
xncm vbcm vbcm vss vss sg13_hv_nmos w=1u l=2u ng=1 $ one sink finger

* tail
xptail tail vbp avdd avdd sg13_hv_pmos w=96u l=2u ng=24 $ 24 units, 60 uA at ibias 10 uA

* input pair
xpin1 foldn inp tail tail sg13_hv_pmos w=140u l=0.5u ng=14 $ weak inversion, about 490 uS at 30 uA
xpin2 foldp inn tail tail sg13_hv_pmos w=140u l=0.5u ng=14 $ weak inversion, about 490 uS at 30 uA

* sinks
* The whole sink is under common-mode control, so the CMFB loop has its full gm
* and settles the input common mode within phase 2.
xnsk1 foldn vcmc vss vss sg13_hv_nmos w=8u l=2u ng=8 $ 40 uA, gm/Id about 4.5 for low noise
xnsk2 foldp vcmc vss vss sg13_hv_nmos w=8u l=2u ng=8 $ 40 uA, gm/Id about 4.5 for low noise

* nmos cascodes
xncs1 outn vbnc foldn vss sg13_hv_nmos w=12u l=1u ng=2 $ weak inversion, small saturation voltage for the output swing
xncs2 outp vbnc foldp vss sg13_hv_nmos w=12u l=1u ng=2 $ weak inversion, small saturation voltage for the output swing

* pmos loads
xpld1 loadn vbp avdd avdd sg13_hv_pmos w=16u l=2u ng=4 $ four units, 10 uA
xpld2 loadp vbp avdd avdd sg13_hv_pmos w=16u l=2u ng=4 $ four units, 10 uA

* pmos cascodes
xpcs1 outn vbpc loadn avdd sg13_hv_pmos w=10u l=0.5u ng=2 $ short L keeps the output capacitance low
xpcs2 outp vbpc loadp avdd sg13_hv_pmos w=10u l=0.5u ng=2 $ short L keeps the output capacitance low

* power-down clamps
* The tail goes to VSS, not AVDD, because the inputs are held low in power-down
* and the input pair would otherwise conduct into the clamped folding nodes.
xnpd1 ibias pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size, leakage only
xnpd2 vbnc pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size
xnpd3 vbcm pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size
xnpd4 vcmc pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size
xnpd5 foldn pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size
xnpd6 foldp pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size
xnpd7 outn pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size
xnpd8 outp pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size
xnpd9 tail pd vss vss sg13_hv_nmos w=0.3u l=0.45u ng=1 $ minimum size
xppd1 vbp pdb avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1 $ minimum size
xppd2 vbpc pdb avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1 $ minimum size
xppd3 loadn pdb avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1 $ minimum size
xppd4 loadp pdb avdd avdd sg13_hv_pmos w=0.3u l=0.4u ng=1 $ minimum size
.ends ota_fc
