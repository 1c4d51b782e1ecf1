* Trim switches
.subckt trim_switch tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 dhi dlo vmid
+ t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b ts tsb avdd vss

* sign, which array steps up and which steps down
* Small gates: the code is static. At full code a sign switch (about 5 kohm)
* carries all 127 units of an array with their bottom-plate wiring, about
* 0.7 pF in the drawn cell at the high MIM corner, and the group-6 switch half
* of that, so the Elmore constant behind the drive node is about 5 ns and
* 0.01 % settling takes about 50 ns, after the C_R bottom plate (rbot, now
* about 2.7 pF behind its tg_small) and EXC have moved, against a 960 ns phase 2.
xsp1 dhi dp tsb ts avdd vss tg_small
xsp2 dlo dp ts tsb avdd vss tg_small
xsn1 dlo dn tsb ts avdd vss tg_small
xsn2 dhi dn ts tsb avdd vss tg_small

* INP groups, each on its drive node or at VMID
* Small gates as the sign switches; a group off rests at VMID and carries no charge.
xgp0 dp tp0 t0 t0b avdd vss tg_small
xop0 vmid tp0 t0b t0 avdd vss tg_small
xgp1 dp tp1 t1 t1b avdd vss tg_small
xop1 vmid tp1 t1b t1 avdd vss tg_small
xgp2 dp tp2 t2 t2b avdd vss tg_small
xop2 vmid tp2 t2b t2 avdd vss tg_small
xgp3 dp tp3 t3 t3b avdd vss tg_small
xop3 vmid tp3 t3b t3 avdd vss tg_small
xgp4 dp tp4 t4 t4b avdd vss tg_small
xop4 vmid tp4 t4b t4 avdd vss tg_small
xgp5 dp tp5 t5 t5b avdd vss tg_small
xop5 vmid tp5 t5b t5 avdd vss tg_small
xgp6 dp tp6 t6 t6b avdd vss tg_small
xop6 vmid tp6 t6b t6 avdd vss tg_small

* INN groups, as the INP groups
xgn0 dn tn0 t0 t0b avdd vss tg_small
xon0 vmid tn0 t0b t0 avdd vss tg_small
xgn1 dn tn1 t1 t1b avdd vss tg_small
xon1 vmid tn1 t1b t1 avdd vss tg_small
xgn2 dn tn2 t2 t2b avdd vss tg_small
xon2 vmid tn2 t2b t2 avdd vss tg_small
xgn3 dn tn3 t3 t3b avdd vss tg_small
xon3 vmid tn3 t3b t3 avdd vss tg_small
xgn4 dn tn4 t4 t4b avdd vss tg_small
xon4 vmid tn4 t4b t4 avdd vss tg_small
xgn5 dn tn5 t5 t5b avdd vss tg_small
xon5 vmid tn5 t5b t5 avdd vss tg_small
xgn6 dn tn6 t6 t6b avdd vss tg_small
xon6 vmid tn6 t6b t6 avdd vss tg_small
.ends trim_switch
