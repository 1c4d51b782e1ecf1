* Front-end core alone, open-loop gain in the amplification-phase network
.include cells/cmfb_sc.spice
.include cells/tg_small.spice

* supplies and references
vsupply avdd_src 0 {vdd}
rsupply avdd_src avdd 10
csupply avdd 0 1n
vmidsrc vmid_src 0 {vex/2}
rmid vmid_src vmid 10
cmid vmid 0 1n
vpd pd 0 0
vpdb pdb_src 0 {vdd}
rpdb pdb_src pdb 1k

* bias current with a real output resistance
ibias 0 ibias 10u
ribias ibias 0 100meg

* test sources in series with the gates
vtestp gp inp dc 0 ac 0.5
vtestn gn inn dc 0 ac 0.5 180

xota gp gn outp outn vcmc vbcm ibias pd pdb avdd 0 ota_fc

* amplification-phase network at 10 pF parasitic
xcap outp inn cap_cmim w=25.82u l=25.82u
xcan outn inp cap_cmim w=25.82u l=25.82u
cparp inp 0 10p
cparn inn 0 10p
xcrp inp vmid cap_cmim w=25.82u l=25.82u
xcrn inn vmid cap_cmim w=25.82u l=25.82u
xc1p outp vmid cap_cmim w=12.91u l=12.91u
xc1n outn vmid cap_cmim w=12.91u l=12.91u
cpinp outp 0 1p
cpinn outn 0 1p

* CMFB in its amplification-phase state
vpsense psense 0 0
vpsenseb psenseb 0 {vdd}
vpref pref 0 {vdd}
vprefb prefb 0 0
xcmfb inp inn vcmc vmid vbcm psense psenseb pref prefb avdd 0 cmfb_sc

* DC path: 1 TH inductors close each output on its feedback input and set the CMFB island
lfbp outp fbp 1e12
lfbn outn fbn 1e12
vswingp fbp inn dc 0
vswingn fbn inp dc 0
bisland islanddc 0 v = v(vbcm) + 0.5*(v(inp) + v(inn)) - v(vmid)
lisland islanddc vcmc 1e12

.control
set num_threads=1
save gp gn outp outn

* operating point and open-loop gain
op
ac dec 20 0.1 1g
let gdb = db((v(outp) - v(outn)) / (v(gp) - v(gn)))
meas ac gain_db find gdb at=1
meas ac ugf_hz find frequency when gdb=0 cross=last
let gbw_mhz = ugf_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"
.endc
.end
