* MEMS sensor model
* C1 = cbase + dc and C2 = cbase - dc on the stators (cbase is 1 pF), cpp and cpn of parasitic,
* cexc on the mirror plate
.subckt mems_sensor exc inp inn cbase=1p
c1 exc inp {cbase + dc}
c2 exc inn {cbase - dc}
cpp inp 0 {cpp}
cpn inn 0 {cpn}
cex exc 0 {cexc}
.ends mems_sensor

* Sensor with a step of dstep when v(step) rises, through a bench switch pair
* Switch during phase 1, while the autozero holds the input nodes.
.subckt mems_sensor_step exc inp inn step cbase=1p
c1 exc inp {cbase + dc}
c2 exc inn {cbase - dc - dstep}
cpp inp 0 {cpp}
cpn inn 0 {cpn}
cex exc 0 {cexc}
c1s exc s1 {dstep}
c2s exc s2 {dstep}
rs1 s1 0 1t
rs2 s2 0 1t
sw1 s1 inp step 0 sw_step
sw2 s2 inn stepb 0 sw_step
bstep stepb 0 v='1 - v(step)'
.model sw_step sw vt=0.5 vh=0.1 ron=10 roff=1e12
.ends mems_sensor_step
