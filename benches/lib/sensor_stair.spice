* MEMS sensor with a staircase of capacitance
* Each rising step of v(stair), one volt each, moves a capacitor of dstep
* from the inn side to the inp side, so dc rises by dstep while C1 + C2 and
* the common-mode charge stay put. A moved capacitor carries the inn voltage
* to inp, which differ by the OTA input error alone. Step only in phase 1.
.subckt mems_sensor_stair exc inp inn stair cbase=1p
c1 exc inp {cbase + dc}
c2 exc inn {cbase - dc - 8 * dstep}
cpp inp 0 {cpp}
cpn inn 0 {cpn}
cex exc 0 {cexc}

* step 1, break before make
cs1 exc s1 {dstep}
rs1 s1 0 1t
bstep1 stair1b 0 v='1 - v(stair)'
swn1 s1 inn stair1b 0 sw_step1
swp1 s1 inp stair 0 sw_step1
* the inn side opens at 0.35 V and the inp side closes at 0.75 V
.model sw_step1 sw vt=0.7 vh=0.05 ron=10 roff=1e12

* step 2, break before make
cs2 exc s2 {dstep}
rs2 s2 0 1t
bstep2 stair2b 0 v='3 - v(stair)'
swn2 s2 inn stair2b 0 sw_step2
swp2 s2 inp stair 0 sw_step2
* the inn side opens at 1.35 V and the inp side closes at 1.75 V
.model sw_step2 sw vt=1.7 vh=0.05 ron=10 roff=1e12

* step 3, break before make
cs3 exc s3 {dstep}
rs3 s3 0 1t
bstep3 stair3b 0 v='5 - v(stair)'
swn3 s3 inn stair3b 0 sw_step3
swp3 s3 inp stair 0 sw_step3
* the inn side opens at 2.35 V and the inp side closes at 2.75 V
.model sw_step3 sw vt=2.7 vh=0.05 ron=10 roff=1e12

* step 4, break before make
cs4 exc s4 {dstep}
rs4 s4 0 1t
bstep4 stair4b 0 v='7 - v(stair)'
swn4 s4 inn stair4b 0 sw_step4
swp4 s4 inp stair 0 sw_step4
* the inn side opens at 3.35 V and the inp side closes at 3.75 V
.model sw_step4 sw vt=3.7 vh=0.05 ron=10 roff=1e12

* step 5, break before make
cs5 exc s5 {dstep}
rs5 s5 0 1t
bstep5 stair5b 0 v='9 - v(stair)'
swn5 s5 inn stair5b 0 sw_step5
swp5 s5 inp stair 0 sw_step5
* the inn side opens at 4.35 V and the inp side closes at 4.75 V
.model sw_step5 sw vt=4.7 vh=0.05 ron=10 roff=1e12

* step 6, break before make
cs6 exc s6 {dstep}
rs6 s6 0 1t
bstep6 stair6b 0 v='11 - v(stair)'
swn6 s6 inn stair6b 0 sw_step6
swp6 s6 inp stair 0 sw_step6
* the inn side opens at 5.35 V and the inp side closes at 5.75 V
.model sw_step6 sw vt=5.7 vh=0.05 ron=10 roff=1e12

* step 7, break before make
cs7 exc s7 {dstep}
rs7 s7 0 1t
bstep7 stair7b 0 v='13 - v(stair)'
swn7 s7 inn stair7b 0 sw_step7
swp7 s7 inp stair 0 sw_step7
* the inn side opens at 6.35 V and the inp side closes at 6.75 V
.model sw_step7 sw vt=6.7 vh=0.05 ron=10 roff=1e12

* step 8, break before make
cs8 exc s8 {dstep}
rs8 s8 0 1t
bstep8 stair8b 0 v='15 - v(stair)'
swn8 s8 inn stair8b 0 sw_step8
swp8 s8 inp stair 0 sw_step8
* the inn side opens at 7.35 V and the inp side closes at 7.75 V
.model sw_step8 sw vt=7.7 vh=0.05 ron=10 roff=1e12

.ends mems_sensor_stair
