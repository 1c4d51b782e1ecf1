Rancap front-end OTA in its amplification-phase network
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
ibias 0 ibias 10u
ribias ibias 0 100meg

* test sources in series with the gates
vtestp gp inp dc 0 ac 0.5
vtestn gn inn dc 0 ac 0.5 180
xota gp gn outp outn vcmc vbcm ibias pd pdb avdd 0 ota_fc

* amplification-phase network: fe_caps, sensor and pin, filter input and FEOUT pin
* The closed chopper puts the trim arrays on the input nodes, and code 0 holds
* every trim group at VMID.
xcaps inp inn outn outp vmid inp inn vmid vmid vmid vmid vmid vmid vmid
+ vmid vmid vmid vmid vmid vmid vmid 0 fe_caps
cparp inp 0 {c_pin + c_base}
cparn inn 0 {c_pin + c_base}
xc1p outp vmid cap_cmim w={w_c1} l={l_c1}
xc1n outn vmid cap_cmim w={w_c1} l={l_c1}
cpinp outp 0 1p
cpinn outn 0 1p

* cmfb in its amplification-phase state
vpsense psense 0 0
vpsenseb psenseb 0 {vdd}
vpref pref 0 {vdd}
vprefb prefb 0 0
xcmfb inp inn vcmc vmid vbcm psense psenseb pref prefb avdd 0 cmfb_sc

* DC path: 1 TH inductors tie each output to its feedback input through the swing source
lfbp outp fbp 1e12
lfbn outn fbn 1e12
vswingp fbp inn dc 0
vswingn fbn inp dc 0
bisland islanddc 0 v = v(vbcm) + 0.5*(v(inp) + v(inn)) - v(vmid)
lisland islanddc vcmc 1e12

.control
set num_threads=1

* small-signal gain and gate capacitance
op
let vcmc_op = v(vcmc)
echo "vcmc_op = $&vcmc_op"
ac dec 20 1 1g
let again = (v(outp) - v(outn)) / (v(gp) - v(gn))
let gdb = db(again)
let gmag = mag(again)
let gain_dc = 1e9
let ugf = 1e9
meas ac gain_dc find gmag at=1
meas ac ugf find frequency when gdb=0 cross=last
let gate_c = mag(i(vtestp)) / (2 * pi * 100e3 * mag((v(gp) - v(gn)) / 2))
meas ac gate_cap find gate_c at=100e3
echo "ota_gain = $&gain_dc"
echo "ota_ugf = $&ugf"
echo "ota_gate_cap = $&gate_cap"

* static transfer: input error against forced output swing
foreach index 0 1 2 3 4 5 6 7 8
  let swing = -0.4 + 0.1 * $index
  let opposite = -swing
  alter vswingp dc = $&swing
  alter vswingn dc = $&opposite
  op
  let vod = v(outp) - v(outn)
  let vid = v(gp) - v(gn)
  echo "swing_out_$index = $&vod"
  echo "swing_in_$index = $&vid"
end
.endc
.end
