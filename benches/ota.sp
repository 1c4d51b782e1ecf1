* OTA open-loop gain in the amplification-phase network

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

* amplification-phase network
* The closed chopper puts the trim arrays on the input nodes, and code 0 holds
* every trim group at VMID.
xcaps inp inn outn outp vmid inp inn vmid vmid vmid vmid vmid vmid vmid
+ vmid vmid vmid vmid vmid vmid vmid 0 fe_caps
cparp inp 0 10p
cparn inn 0 10p
xc1p outp vmid cap_cmim w=12.91u l=12.91u
xc1n outn vmid cap_cmim w=12.91u l=12.91u
cpinp outp 0 1p
cpinn outn 0 1p

* cmfb in its amplification-phase state, refresh capacitors on the references
vpsense psense 0 0
vpsenseb psenseb 0 {vdd}
vpref pref 0 {vdd}
vprefb prefb 0 0
xcmfb inp inn vcmc vmid vbcm psense psenseb pref prefb avdd 0 cmfb_sc

* DC operating point: 1 TH inductors, open above 1 Hz, tie each output to its feedback input and the CMFB island to the level its refresh sets
lfbp outp fbp 1e12
lfbn outn fbn 1e12
vswingp fbp inn dc 0
vswingn fbn inp dc 0
bisland islanddc 0 v = v(vbcm) + 0.5*(v(inp) + v(inn)) - v(vmid)
lisland islanddc vcmc 1e12

.control
set num_threads=1
save all

* supply current, without the 10 uA into ibias
op
let idd_ua = -i(vsupply) * 1e6
echo "idd_ua = $&idd_ua"

* open-loop gain from the gates to the outputs
ac dec 20 0.1 1g
let vod = v(outp) - v(outn)
let vid = v(gp) - v(gn)
let again = vod / vid
let gdb = db(again)
meas ac gain_db find gdb at=1
meas ac ugf_hz find frequency when gdb=0 cross=last
let gbw_mhz = ugf_hz / 1e6
echo "gbw_mhz = $&gbw_mhz"

* input-referred noise, one test source standing for the differential input
alter @vtestp[acmag] = 1
alter @vtestn[acmag] = 0
noise v(outp,outn) vtestp dec 10 1k 100meg
setplot noise1
let nv = inoise_spectrum * 1e9
let noise_100k_nv = nv[20]
let noise_1m_nv = nv[30]
echo "noise_100k_nv = $&noise_100k_nv"
echo "noise_1m_nv = $&noise_1m_nv"

* gain at 0.45 V swing per output, with the output common mode 0.15 V low, centred and high
set worst = 1000
foreach shift -0.15 0 0.15
  alter vswingp dc = 0.45 + $shift
  alter vswingn dc = -0.45 + $shift
  op
  ac lin 1 1 1
  let g = mag((v(outp) - v(outn)) / (v(gp) - v(gn)))
  if 20*log10(g) < $worst
    let gdbv = 20*log10(g)
    set worst = "$&gdbv"
  end
end
echo "gain_swing_db = $worst"
.endc
.end
