* Bias generator
.subckt bias_gen ibias ife ilpf ivmid pd pdb avdd vss

* NMOS input stack, 2.5 uA per 2u/2u unit
* the stacked diodes put the pin near 2 V at ss_cold, well inside the source compliance
xn1c ibias ibias n1 vss sg13_hv_nmos w=8u l=2u ng=4
xn1 n1 n1 vss vss sg13_hv_nmos w=8u l=2u ng=4

* NMOS outputs to the PMOS diode and the cascode bias
xn2c p1 ibias n2 vss sg13_hv_nmos w=4u l=2u ng=2
xn2 n2 n1 vss vss sg13_hv_nmos w=4u l=2u ng=2
xn3c vcasp ibias n3 vss sg13_hv_nmos w=2u l=2u ng=1
xn3 n3 n1 vss vss sg13_hv_nmos w=2u l=2u ng=1

* PMOS cascode bias
* a sixth of the unit aspect leaves the mirror devices 0.13 V above saturation at every corner
xpb vcasp vcasp avdd avdd sg13_hv_pmos w=1u l=3u ng=1

* PMOS diode, 2.5 uA per 4u/2u unit, cascodes at half the length
xp1 m1 p1 avdd avdd sg13_hv_pmos w=8u l=2u ng=2
xp1c p1 vcasp m1 avdd sg13_hv_pmos w=8u l=1u ng=2

* Front-end OTA bias, 10 uA
xpfe mfe p1 avdd avdd sg13_hv_pmos w=16u l=2u ng=4
xpfec ife vcasp mfe avdd sg13_hv_pmos w=16u l=1u ng=4

* Filter OTA bias, 2.5 uA
xplpf mlpf p1 avdd avdd sg13_hv_pmos w=4u l=2u ng=1
xplpfc ilpf vcasp mlpf avdd sg13_hv_pmos w=4u l=1u ng=1

* VMID buffer bias, 5 uA
xpvm mvm p1 avdd avdd sg13_hv_pmos w=8u l=2u ng=2
xpvmc ivmid vcasp mvm avdd sg13_hv_pmos w=8u l=1u ng=2

* Power-down clamps, minimum size as they carry only leakage
* the pin clamp is wider because it takes the external 10 uA to vss with about 10 mV across it
xcin ibias pd vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xcn1 n1 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xcn2 n2 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xcn3 n3 pd vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
xcp1 p1 pdb avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xccas vcasp pdb avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xcm1 m1 pdb avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xcmfe mfe pdb avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xcmlpf mlpf pdb avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1
xcmvm mvm pdb avdd avdd sg13_hv_pmos w=0.5u l=0.4u ng=1

.ends bias_gen
