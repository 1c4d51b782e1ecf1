* Loop gain of the front end and filter OTAs

* front-end core in one phase, loops broken at the OTA gates and at vcmc
.subckt fe_loop avdd vmid p1 p1b p2 p2b cpar=10p
ibias 0 ibias 10u
ribias ibias 0 100meg
xota gp gn outp outn vcmcota vbcm ibias 0 avdd avdd 0 ota_fc

* differential break
vbrp gp inp dc 0 ac 0.5
vbrn gn inn dc 0 ac 0.5 180
ibrp 0 gp dc 0 ac 0
ibrn 0 gn dc 0 ac 0 180

* common-mode break
vbrc vcmcota island dc 0 ac 1
ibrc 0 vcmcota dc 0 ac 0

* input nodes
cparp inp 0 {cpar}
cparn inn 0 {cpar}

* front-end capacitors, C_R bottoms on ground
* The closed chopper puts the trim arrays on the input nodes, and code 0 holds
* every trim group at VMID.
xcaps inp inn platen platep 0 inp inn vmid vmid vmid vmid vmid vmid vmid
+ vmid vmid vmid vmid vmid vmid vmid 0 fe_caps

* feedback phase switches
xsap platep outp p2 p2b avdd 0 tg_small
xsan platen outn p2 p2b avdd 0 tg_small
xsrp platep vmid p1 p1b avdd 0 tg_small
xsrn platen vmid p1 p1b avdd 0 tg_small

* autozero switches
xazp outp inn p1 p1b avdd 0 tg_small
xazn outn inp p1 p1b avdd 0 tg_small

* filter sampling capacitor and pin load
xc1p outp vmid cap_cmim w=12.91u l=12.91u
xc1n outn vmid cap_cmim w=12.91u l=12.91u
cpinp outp 0 1p
cpinn outn 0 1p

* cmfb on the input nodes, refreshed in phase 2, and its amplifier
xcmfb inp inn sense vmid vbcm p1 p1b p2 p2b avdd 0 cmfb_sc
xcma sense vbcm island 0 avdd avdd 0 cmfb_amp

* DC operating point: 1 TH inductors, open above 1 Hz, tie each output to its feedback input and the CMFB sense node to the level its refresh sets
* The level is clamped to the rails, because an ideal source above AVDD drives
* current through the off sense switches' junctions into vbcm and holds a
* second solution with every node above AVDD.
lfbp outp inn 1e12
lfbn outn inp 1e12
bsense sensedc 0 v = max(0, min({vdd}, v(vbcm) + 0.5*(v(inp) + v(inn)) - v(vmid)))
lsense sensedc sense 1e12
.ends fe_loop

* filter OTA in its autozero (p1) or integrating (p2) state, CMFB on the OTA side
.subckt lpf_loop avdd vmid p1 p1b p2 p2b
ibias 0 ibias 2.5u
ribias ibias 0 400meg
xota gp gn drivep driven vcmcota vbcm ibias 0 avdd avdd 0 ota_fc

* differential break at the OTA gates
vbrp gp inp dc 0 ac 0.5
vbrn gn inn dc 0 ac 0.5 180
ibrp 0 gp dc 0 ac 0
ibrn 0 gn dc 0 ac 0 180

* common-mode break
vbrc vcmcota island dc 0 ac 1
ibrc 0 vcmcota dc 0 ac 0

* offset storage and its switches
xosn storen inn cap_cmim w=36.5u l=36.5u
xosp storep inp cap_cmim w=36.5u l=36.5u
xzn vmid storen p1 p1b avdd 0 tg_small
xzp vmid storep p1 p1b avdd 0 tg_small
xsn vgn storen p2 p2b avdd 0 tg_small
xsp vgp storep p2 p2b avdd 0 tg_small

* autozero and output switches
xazn drivep inn p1 p1b avdd 0 tg_small
xazp driven inp p1 p1b avdd 0 tg_small
xop drivep outp p2 p2b avdd 0 tg_small
xon driven outn p2 p2b avdd 0 tg_small

* C3, one input and one damping capacitor dumping, one damping capacitor sampling, 5 pF pin load
xc3p vgn outp cap_cmim w=129.1u l=129.1u
xc3n vgp outn cap_cmim w=129.1u l=129.1u
xc1p vgn vmid cap_cmim w=12.86u l=12.86u
xc1n vgp vmid cap_cmim w=12.86u l=12.86u
xc2p vgn vmid cap_cmim w=12.86u l=12.86u
xc2n vgp vmid cap_cmim w=12.86u l=12.86u
xcdp outp vmid cap_cmim w=12.86u l=12.86u
xcdn outn vmid cap_cmim w=12.86u l=12.86u
cloadp outp 0 5.02p
cloadn outn 0 5.02p

xcmfb drivep driven island vmid vbcm p2 p2b p1 p1b avdd 0 cmfb_sc

* DC operating point, as in fe_loop, with the summing nodes held at VMID
lfbp drivep inn 1e12
lfbn driven inp 1e12
lsump vgp vmid 1e12
lsumn vgn vmid 1e12
bisland islanddc 0 v = v(vbcm) + 0.5*(v(drivep) + v(driven)) - v(vmid)
lisland islanddc island 1e12
.ends lpf_loop

* supplies and references
* VMID buffer loop, its feedback tap scaled to about 50 Mohm
* The loop closes inside vref, so the tap is opened there. DC closes through 1 GH
* and the AC drive comes through 1 uF, below 2 kohm at 100 Hz against the tap.
* A 1 F drive lost the solution above 1 MHz (loop gain 2 at 100 MHz at ff_hot)
* once the two filter loops joined the deck.
.subckt vmid_loop p1 p1b p2 p2b cexc=10p
vsup sup 0 {vdd}
rsup sup avdd 10
csup avdd 0 1n
vexs exsrc 0 {vex}
rex exsrc vexpin 10
cex vexpin 0 1n
vbench bench 0 3.3
ibias bench ibias 10u
rbias bench ibias 100meg
xbias ibias ife ilpf ivmid 0 avdd avdd 0 bias_gen
vfe ife 0 1.0
vlpf ilpf 0 1.0
xvref vexpin vmid ivmid 0 avdd avdd 0 vref tapscale=1000
lbreak vmid xvref.fb 1g
cinject inject xvref.fb 1u
vinject inject 0 dc 0 ac 1

* load of one sample: EXC with sensor and parasitic, both reference capacitors
xexc1 exc vexpin p1 p1b avdd 0 tg_wide
xexc2 exc vmid p2 p2b avdd 0 tg_wide
vinput input 0 1.5
csense exc input 2p
cpar exc 0 {cexc}

* fe_caps with its input nodes and pins on the input stand-in
* C_A then carries no charge, and the trim groups load VMID directly, as code 0
* holds them there through their switches. Each C_R keeps its own pair of
* bottom switches on the shared bottom plate.
xcaps input input input input rbot input input vmid vmid vmid vmid vmid vmid vmid
+ vmid vmid vmid vmid vmid vmid vmid 0 fe_caps
xrp1 rbot 0 p1 p1b avdd 0 tg_wide
xrp2 rbot vmid p2 p2b avdd 0 tg_wide
xrn1 rbot 0 p1 p1b avdd 0 tg_wide
xrn2 rbot vmid p2 p2b avdd 0 tg_wide
.ends vmid_loop

vsupply avdd_src 0 {vdd}
rsupply avdd_src avdd 10
csupply avdd 0 1n
vmidsrc vmid_src 0 {vex/2}
rmid vmid_src vmid 10
cmid vmid 0 1n
vhigh high 0 {vdd}
vlow low 0 0

* phase 1 (reset) and phase 2 (amplification) at 10 pF and 2 pF
xp1big avdd vmid high low low high fe_loop cpar=10p
xp1small avdd vmid high low low high fe_loop cpar=2p
xp2big avdd vmid low high high low fe_loop cpar=10p
xp2small avdd vmid low high high low fe_loop cpar=2p
xlpfaz avdd vmid high low low high lpf_loop
xlpfint avdd vmid low high high low lpf_loop
xvm2big low high high low vmid_loop cexc=10p
xvm2small low high high low vmid_loop cexc=1f
xvm1 high low low high vmid_loop cexc=10p

* A 1 Tohm shunt on every node gives the operating point of the extracted
* core a path, which it needs with Magic's device order.
.option rshunt=1e12

.control
set num_threads=1
save all
op

* check the working point of each front-end loop
* An input common mode more than 50 mV from VMID marks a wrong solution, and
* its margins then print as the failed-measure sentinel.
set opbad = 0
foreach loop xp1big xp1small xp2big xp2small
  let cmoff = 0.5 * (v({$loop}.inp) + v({$loop}.inn)) - v(vmid)
  let cmoffmv = cmoff * 1000
  echo "loop $loop: input common mode $&cmoffmv mV from VMID"
  if abs(cmoff) > 0.05
    set opbad = 1
  end
end
if $opbad > 0
  echo "error: a front-end loop is outside its working point, no margin is read"
end

* voltage injection at every break
* Each break has a series voltage source and a shunt current source, and the two
* runs are combined as Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2).
ac dec 40 100 1g
foreach loop xp1big xp1small xp2big xp2small xlpfaz xlpfint
  let tvd_{$loop} = -(v({$loop}.inp) - v({$loop}.inn)) / (v({$loop}.gp) - v({$loop}.gn))
  let tvc_{$loop} = -v({$loop}.island) / v({$loop}.vcmcota)
end
set voltplot = $curplot

* VMID buffer loops, voltage injection only
foreach loop xvm2big xvm2small xvm1
  let tvm = -v({$loop}.vmid) / v({$loop}.xvref.fb)
  let tvmmag = mag(tvm)
  let tvmph = 180 / pi * cph(tvm)
  let ugfv = 0
  let phv = -1000
  meas ac ugfv find frequency when tvmmag=1 cross=last
  meas ac phv find tvmph when tvmmag=1 cross=last
  let pmv = 180 + phv
  let ugfv_mhz = ugfv / 1e6
  echo "diff_pm_deg = $&pmv"
  echo "ugf_vmid_{$loop}_mhz = $&ugfv_mhz"
end
setplot $voltplot

* current injection at every break
foreach loop xp1big xp1small xp2big xp2small xlpfaz xlpfint
  alter @v.{$loop}.vbrp[acmag] = 0
  alter @v.{$loop}.vbrn[acmag] = 0
  alter @v.{$loop}.vbrc[acmag] = 0
  alter @i.{$loop}.ibrp[acmag] = 0.5
  alter @i.{$loop}.ibrn[acmag] = 0.5
  alter @i.{$loop}.ibrc[acmag] = 1
end
ac dec 40 100 1g

* combine both injections and read the margins
* A failed measure leaves the sentinels, which print as a negative margin.
foreach loop xp1big xp1small xp2big xp2small xlpfaz xlpfint
  let isd = i(v.{$loop}.vbrp) - i(v.{$loop}.vbrn)
  let tid = isd / (1 - isd)
  let isc = i(v.{$loop}.vbrc)
  let tic = isc / (1 - isc)
  let tvd = {$voltplot}.tvd_{$loop}
  let tvc = {$voltplot}.tvc_{$loop}
  let td = (tvd * tid - 1) / (tvd + tid + 2)
  let tc = (tvc * tic - 1) / (tvc + tic + 2)
  let tdmag = mag(td)
  let tcmag = mag(tc)
  let tdph = 180 / pi * cph(td)
  let tcph = 180 / pi * cph(tc)
  let ugfd = 0
  let phd = -1000
  let ugfc = 0
  let phc = -1000
  meas ac ugfd find frequency when tdmag=1 cross=last
  meas ac phd find tdph when tdmag=1 cross=last
  meas ac ugfc find frequency when tcmag=1 cross=last
  meas ac phc find tcph when tcmag=1 cross=last
  let pmd = 180 + phd
  let pmc = 180 + phc
  if $opbad > 0
    let pmd = -820
    let pmc = -820
  end
  let ugfd_mhz = ugfd / 1e6
  let ugfc_mhz = ugfc / 1e6
  let tdlow = tdmag[0]
  let tclow = tcmag[0]
  echo "loop $loop: low-frequency loop gain $&tdlow diff, $&tclow cm"
  echo "diff_pm_deg = $&pmd"
  echo "ugf_diff_{$loop}_mhz = $&ugfd_mhz"
  echo "cm_pm_deg = $&pmc"
  echo "ugf_cm_{$loop}_mhz = $&ugfc_mhz"
end
.endc
.end
