* Front-end core common-mode step

* ota_fc with C_A, C_R, parasitic and cmfb on the input nodes
.subckt fe_core avdd vmid p1 p1b p2 p2b inject cpar=10p
ibias 0 ibias 10u
ribias ibias 0 100meg
xota inp inn outp outn vcmc vbcm ibias 0 avdd avdd 0 ota_fc

* input nodes
cparp inp 0 {cpar}
cparn inn 0 {cpar}

* common-mode charge, 0.1 pF stepped by 1.5 V
cinjp inject inp 0.1p
cinjn inject inn 0.1p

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

* cmfb sensing in phase 1, refreshed in phase 2, and its amplifier
xcmfb inp inn sense vmid vbcm p1 p1b p2 p2b avdd 0 cmfb_sc
xcma sense vbcm vcmc 0 avdd avdd 0 cmfb_amp

* initial sense-node charge
* The operating point puts the sense node where the refresh would leave it. The
* 1 Gohm path has a 1 ms time constant with the node, so the transient is not touched.
bsense sensedc 0 v = v(vbcm) + 0.5*(v(inp) + v(inn)) - v(vmid)
rsense sensedc sense 1g
.ends fe_core

* supplies and references
vsupply avdd_src 0 {vdd}
rsupply avdd_src avdd 10
csupply avdd 0 1n
vmidsrc vmid_src 0 {vex/2}
rmid vmid_src vmid 10
cmid vmid 0 1n

* phase clocks, 2 us period, 20 ns between phases
vp1 p1_src 0 pulse({vdd} 0 980n 2n 2n 1018n 2u)
vp1b p1b_src 0 pulse(0 {vdd} 980n 2n 2n 1018n 2u)
vp2 p2_src 0 pulse(0 {vdd} 1000n 2n 2n 978n 2u)
vp2b p2b_src 0 pulse({vdd} 0 1000n 2n 2n 978n 2u)
rp1 p1_src p1 1k
rp1b p1b_src p1b 1k
rp2 p2_src p2 1k
rp2b p2b_src p2b 1k

* charge step at the second phase 2
vinject inject_src 0 pwl(0 0 3000n 0 3002n 1.5)
rinject inject_src inject 1k

xbig avdd vmid p1 p1b p2 p2b inject fe_core cpar=10p
xsmall avdd vmid p1 p1b p2 p2b inject fe_core cpar=2p

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save v(xbig.inp) v(xbig.inn) v(xbig.outp) v(xbig.outn) v(xsmall.inp) v(xsmall.inn) v(xsmall.outp) v(xsmall.outn)
tran 1n 4u 0 5n

* common-mode steps over each cycle, the first without injected charge
* The judged step is a magnitude, and the signed steps follow under their own names.
* A failed measure leaves the sentinels, which print as a 1 V step.
foreach core xbig xsmall
  let vin = 0.5 * (v({$core}.inp) + v({$core}.inn))
  let vout = 0.5 * (v({$core}.outp) + v({$core}.outn))
  let vin1a = 0
  let vin2a = 1
  let vin1b = 0
  let vin2b = 1
  let vout1b = 0
  let vout2b = 1
  meas tran vin1a find vin at=975n
  meas tran vin2a find vin at=1975n
  meas tran vin1b find vin at=2975n
  meas tran vin2b find vin at=3975n
  meas tran vout1b find vout at=2975n
  meas tran vout2b find vout at=3975n
  let idle_mv = 1000 * (vin2a - vin1a)
  let step_mv = 1000 * (vin2b - vin1b)
  let shift_mv = 1000 * (vout2b - vout1b)
  let step_abs_mv = abs(step_mv)
  echo "vin_cm_step_mv = $&step_abs_mv"
  echo "vout_cm_shift_mv = $&shift_mv"
  echo "vin_cm_signed_step_{$core}_mv = $&step_mv"
  echo "vin_cm_idle_step_{$core}_mv = $&idle_mv"
end
.endc
.end
