VMID recovery under the excitation load

* Supplies through 10 ohm with 1 nF at the pin
vsup sup 0 {vdd}
rsup sup avdd 10
csup avdd 0 1n
vexs exsrc 0 {vex}
rex exsrc vexpin 10
cex vexpin 0 1n
vhigh high 0 {vdd}

* Bias generator on a supply of its own
vsupb supb 0 {vdd}
rsupb supb avddb 10
csupb avddb 0 1n
vbench bench 0 3.3
ibias bench ibias 10u
rbias bench ibias 100meg
xbias ibias ife ilpf ivmid pd pdb avddb 0 bias_gen
vfe ife 0 1.0
vlpf ilpf 0 1.0

* Power-down controls through 1 kohm
vpd pdsrc 0 pulse(0 0 1 1n 1n 1 2)
vpdb pdbsrc 0 pulse({vdd} {vdd} 1 1n 1n 1 2)
rpd pdsrc pd 1k
rpdb pdbsrc pdb 1k

xvref vexpin vmid ivmid pd pdb avdd 0 vref

* Phase clocks with 2 ns edges, phase 1 first
vp1 p1 0 pulse({vdd} 0 980n 2n 2n 1038n 2u)
vp1b p1b 0 pulse(0 {vdd} 980n 2n 2n 1038n 2u)
vp2 p2 0 pulse(0 {vdd} 1020n 2n 2n 958n 2u)
vp2b p2b 0 pulse({vdd} 0 1020n 2n 2n 958n 2u)

* Excitation node, sensor to the held input nodes plus parasitic
xexc1 exc vmid p1 p1b avdd 0 tg_wide
xexc2 exc 0 p2 p2b avdd 0 tg_wide
vinput input 0 1.5
csense exc input 2p
cpar exc 0 10p

* Reference capacitors, bottom plates from VMID to VEX
xcrp input crp cap_cmim w=25.8u l=25.8u
xcrn input crn cap_cmim w=25.8u l=25.8u
xrp1 crp vmid p1 p1b avdd 0 tg_small
xrp2 crp vexpin p2 p2b avdd 0 tg_small
xrn1 crn vmid p1 p1b avdd 0 tg_small
xrn2 crn vexpin p2 p2b avdd 0 tg_small

.option method=gear reltol=1e-4 klu
.save v(vmid) v(high) v(vexpin) i(vsup) i(vexs)

.control
set num_threads=1

* Quiescent point, switches in phase 1
op
let vmid_v = v(vmid)
let vhigh = v(high)
let iq_ua = (-i(vsup) - i(vexs))*1e6
let iq_avdd_ua = -i(vsup)*1e6
let ratio_err = 100 * (v(vmid) / (0.5 * v(vexpin)) - 1)
echo "vmid_v = $&vmid_v"
echo "vmid_ratio_err_pct = $&ratio_err"
echo "iq_ua = $&iq_ua"
echo "iq_avdd_ua = $&iq_avdd_ua"
setplot const
let vmid_dc = op1.vmid_v
let vhigh = op1.vhigh
let worst = 0
let err = 0
let exc_pf = 12

* Run five samples with 12 pF and with 2 pF on EXC
while exc_pf gt 0
  let cload = (exc_pf - 2)*1p + 1f
  alter cpar = cload
  tran 1n 10u
  let k = 1
  while k le 5
    let tend = (k - 1)*2u + 979n
    let vsample = 1e3
    meas tran vsample find v(vmid) at=$&tend
    let const.err = (vsample - vmid_dc)*1e3
    if k ge 3
      if abs(err) gt worst
        let const.worst = abs(err)
      end
    end
    let tend = (k - 1)*2u + 1979n
    meas tran vsample find v(vmid) at=$&tend
    let const.err = (vsample - vmid_dc)*1e3
    if k ge 3
      if abs(err) gt worst
        let const.worst = abs(err)
      end
    end
    let k = k + 1
  end

  * Report the last phase 1's kick, dip and settling time
  * EXC and the C_R bottoms return to VMID at the start of phase 1.
  meas tran vpeak max v(vmid) from=8.02u to=8.98u
  meas tran vlow min v(vmid) from=8.02u to=8.98u
  let vband = vmid_dc - 2m
  let tsettle = 0
  meas tran tsettle when v(vmid)=vband rise=last from=8.02u to=8.98u
  let settle_ns = (tsettle - 8.02u)*1e9
  let kick_mv = (vpeak - vmid_dc)*1e3
  let dip_mv = (vlow - vmid_dc)*1e3
  echo "vmid_err_mv_exc$&exc_pf = $&err"
  echo "vmid_kick_mv_exc$&exc_pf = $&kick_mv"
  echo "vmid_dip_mv_exc$&exc_pf = $&dip_mv"
  echo "vmid_settle_ns_exc$&exc_pf = $&settle_ns"
  let const.exc_pf = exc_pf - 10
end
echo "vmid_err_mv = $&worst"

* Power down for 20 us with the clocks held in phase 1, then wake
let vh = vhigh
alter @vp2[pulse] = [ 0 0 1u 2n 2n 1u 2u ]
alter @vp2b[pulse] = [ $&vh $&vh 1u 2n 2n 1u 2u ]
alter @vp1[pulse] = [ $&vh $&vh 1u 2n 2n 1u 2u ]
alter @vp1b[pulse] = [ 0 0 1u 2n 2n 1u 2u ]
alter @vpd[pulse] = [ $&vh 0 20u 2n 2n 1 2 ]
alter @vpdb[pulse] = [ 0 $&vh 20u 2n 2n 1 2 ]
tran 10n 40u
meas tran iavdd avg i(vsup) from=10u to=20u
meas tran ivex avg i(vexs) from=10u to=20u
meas tran vmid_pd avg v(vmid) from=10u to=20u
let pd_current_na = -(iavdd + ivex)*1e9
let pd_vmid_mv = vmid_pd*1e3
echo "pd_current_na = $&pd_current_na"
echo "pd_vmid_mv = $&pd_vmid_mv"
let vwake = vmid_dc - 2m
let twake = 0
meas tran twake when v(vmid)=vwake rise=last from=20u to=40u
let wake_us = (twake - 20u)*1e6
echo "wake_us = $&wake_us"
.endc
.end
