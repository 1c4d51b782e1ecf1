* Switched-capacitor CMFB
.subckt cmfb_sc sp sn vcmc vcmref vbref psense psenseb pref prefb avdd vss

* sense capacitors
xcsp sp vcmc cap_cmim w=18.26u l=18.26u $ 0.5 pF, large against the sink gates and the switch charge
xcsn sn vcmc cap_cmim w=18.26u l=18.26u $ 0.5 pF

* refresh capacitors
xcrp toprp botrp cap_cmim w=18.26u l=18.26u $ equal to the sense capacitors, half the error per cycle
xcrn toprn botrn cap_cmim w=18.26u l=18.26u $ equal to the sense capacitors

* refresh switches
xsrp1 toprp vcmref pref prefb avdd vss tg_small
xsrp2 botrp vbref pref prefb avdd vss tg_small
xsrn1 toprn vcmref pref prefb avdd vss tg_small
xsrn2 botrn vbref pref prefb avdd vss tg_small

* sense switches
xssp1 toprp sp psense psenseb avdd vss tg_small
xssp2 botrp vcmc psense psenseb avdd vss tg_small
xssn1 toprn sn psense psenseb avdd vss tg_small
xssn2 botrn vcmc psense psenseb avdd vss tg_small

* dummies on vcmc
* Nearly all the channel charge of an opening vcmc switch lands on vcmc and would
* shift the held common mode by about 3 mV. Dummies of the full switch size,
* clocked in antiphase, take it back.
xdnp vcmc psenseb vcmc vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as the tg_small nmos
xdpp vcmc psense vcmc avdd sg13_hv_pmos w=1.2u l=0.4u ng=1 $ as the tg_small pmos
xdnn vcmc psenseb vcmc vss sg13_hv_nmos w=0.6u l=0.45u ng=1 $ as the tg_small nmos
xdpn vcmc psense vcmc avdd sg13_hv_pmos w=1.2u l=0.4u ng=1 $ as the tg_small pmos
.ends cmfb_sc
