bias_gen output currents and power-down

* Bias reference, 10 uA with 100 Mohm from its own 3.3 V supply
vbench bench 0 3.3
ibias bench ibias 10u
rbias bench ibias 100meg

* Supply through 10 ohm with 1 nF at the pin
vsup sup 0 {vdd}
rsup sup avdd 10
csup avdd 0 1n

* Power-down controls through 1 kohm
vhigh high 0 {vdd}
vpd pdsrc 0 0
vpdb pdbsrc 0 {vdd}
rpd pdsrc pd 1k
rpdb pdbsrc pdb 1k

* Outputs held by bench sources, which read the current
vfe ife 0 1.0
vlpf ilpf 0 1.0
vvm ivmid 0 1.0

xbias ibias ife ilpf ivmid pd pdb avdd 0 bias_gen

.control
set num_threads=1

* Read the outputs at 1.0 V
op
let ife0 = i(vfe)
let ilpf0 = i(vlpf)
let ivm0 = i(vvm)
let iref = i(vbench)*(-1)
let ratio_err_fe = 100*(ife0/iref - 1)
let ratio_err_lpf = 100*(ilpf0/(iref/4) - 1)
let ratio_err_vm = 100*(ivm0/(iref/2) - 1)
let ife_ua = ife0*1e6
let ilpf_ua = ilpf0*1e6
let ivmid_ua = ivm0*1e6
let iref_ua = iref*1e6
let avdd_current_ua = -i(vsup)*1e6
let vpin = v(ibias)
echo "iref_ua = $&iref_ua"
echo "ibias_pin_v = $&vpin"
echo "ife_ua = $&ife_ua"
echo "ilpf_ua = $&ilpf_ua"
echo "ivmid_ua = $&ivmid_ua"
echo "ife_ratio_err_pct = $&ratio_err_fe"
echo "ilpf_ratio_err_pct = $&ratio_err_lpf"
echo "ivmid_ratio_err_pct = $&ratio_err_vm"
echo "avdd_current_ua = $&avdd_current_ua"

* Sweep every output over its 0.5 V to 1.5 V compliance
alter vfe dc = 0.5
alter vlpf dc = 0.5
alter vvm dc = 0.5
op
let ife_lo = i(vfe)
let ilpf_lo = i(vlpf)
let ivm_lo = i(vvm)
alter vfe dc = 1.5
alter vlpf dc = 1.5
alter vvm dc = 1.5
op
let ife_hi = i(vfe)
let ilpf_hi = i(vlpf)
let ivm_hi = i(vvm)
let ife_compliance_pct = 100*(op2.ife_lo - ife_hi)/op1.ife0
let ilpf_compliance_pct = 100*(op2.ilpf_lo - ilpf_hi)/op1.ilpf0
let ivmid_compliance_pct = 100*(op2.ivm_lo - ivm_hi)/op1.ivm0
echo "ife_compliance_pct = $&ife_compliance_pct"
echo "ilpf_compliance_pct = $&ilpf_compliance_pct"
echo "ivmid_compliance_pct = $&ivmid_compliance_pct"

* Power down, outputs at 0 V as the clamped loads hold them
alter vfe dc = 0
alter vlpf dc = 0
alter vvm dc = 0
let vhigh = v(high)
alter vpd dc = vhigh
alter vpdb dc = 0
tran 10n 20u
meas tran iavg avg i(vsup) from=10u to=20u
meas tran ioutavg avg i(vfe) from=10u to=20u
let pd_current_na = -iavg*1e9
let pd_output_na = ioutavg*1e9
let pd_pin_mv = v(ibias)[length(v(ibias))-1]*1e3
echo "pd_current_na = $&pd_current_na"
echo "pd_ife_na = $&pd_output_na"
echo "pd_ibias_pin_mv = $&pd_pin_mv"
.endc
.end
