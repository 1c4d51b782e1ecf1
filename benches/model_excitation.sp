Rancap excitation and reference steps under their sensor load
.include benches/lib/supplies.spice

* supplies, bias and VMID as in the macro
xsup avdd dvdd vex ibias bench_supplies
vpd pd 0 0
vpdb pdb 0 {vdd}
xbias ibias ife ilpf ivmid pd pdb avdd 0 bias_gen
vfe ife 0 1.0
vlpf ilpf 0 1.0
xvref vex vmid ivmid pd pdb avdd 0 vref

* phase clocks with 2 ns edges through 1 kohm, phase 1 first
vp1 p1s 0 pulse({vdd} 0 980n 2n 2n 1038n 2u)
vp1b p1bs 0 pulse(0 {vdd} 980n 2n 2n 1038n 2u)
vp2 p2s 0 pulse(0 {vdd} 1020n 2n 2n 958n 2u)
vp2b p2bs 0 pulse({vdd} 0 1020n 2n 2n 958n 2u)
rp1 p1s p1 1k
rp1b p1bs p1b 1k
rp2 p2s p2 1k
rp2b p2bs p2b 1k

* excitation switches with the sensor, 10 pF and the pin wire on EXC
xexc1 vmid exc p1 p1b avdd 0 tg_wide
xexc2 0 exc p2 p2b avdd 0 tg_wide
vinput input 0 {vex/2}
csense exc input 2p
cpar exc 0 10p
cwire exc 0 20f

* reference capacitor bottoms, VMID in phase 1 and VEX in phase 2
* fe_caps has its input nodes and pins on the input stand-in, so C_A carries no
* charge, and its trim groups at VMID, where code 0 holds them.
xcaps input input input input rbot input input vmid vmid vmid vmid vmid vmid vmid
+ vmid vmid vmid vmid vmid vmid vmid 0 fe_caps
xrb1 vmid rbot p1 p1b avdd 0 tg_small
xrb2 vex rbot p2 p2b avdd 0 tg_small

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save exc rbot vmid
echo "model_excitation: transient to 8 us"
tran 2n 8u

* read both steps in the last sample
let exc_phase1 = 1e9
let exc_phase2 = 1e9
let rbot_phase1 = 1e9
let rbot_phase2 = 1e9
meas tran exc_phase1 find v(exc) at=6.97u
meas tran exc_phase2 find v(exc) at=7.97u
meas tran rbot_phase1 find v(rbot) at=6.97u
meas tran rbot_phase2 find v(rbot) at=7.97u
meas tran vmid_phase1 find v(vmid) at=6.97u
let exc_step = exc_phase1 - exc_phase2
let reference_step = rbot_phase2 - rbot_phase1
echo "exc_step = $&exc_step"
echo "reference_step = $&reference_step"
echo "vmid_phase1 = $&vmid_phase1"
.endc
.end
