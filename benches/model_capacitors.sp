Rancap MIM capacitors of the front end and filter at the corner
* one AC source on each capacitor, sized as in the circuits
vap ap 0 dc 0 ac 1
van an 0 dc 0 ac 1
vrp rp 0 dc 0 ac 1
vrn rn 0 dc 0 ac 1
vsense sense 0 dc 0 ac 1
vc1 c1 0 dc 0 ac 1
vc3 c3 0 dc 0 ac 1
xcap ap 0 cap_cmim w={w_ap} l={l_ap}
xcan an 0 cap_cmim w={w_an} l={l_an}
xcrp rp 0 cap_cmim w={w_rp} l={l_rp}
xcrn rn 0 cap_cmim w={w_rn} l={l_rn}
xcsense sense 0 cap_cmim w={w_sense} l={l_sense}
xc1 c1 0 cap_cmim w={w_c1} l={l_c1}
xc3 c3 0 cap_cmim w={w_c3} l={l_c3}

.control
set num_threads=1
ac lin 1 100k 100k

* capacitance from the current at 100 kHz
let omega = 2 * pi * 100e3
let c_a_p = mag(i(vap)) / omega
let c_a_n = mag(i(van)) / omega
let c_r_p = mag(i(vrp)) / omega
let c_r_n = mag(i(vrn)) / omega
let c_sense = mag(i(vsense)) / omega
let c_filter_1 = mag(i(vc1)) / omega
let c_filter_3_unit = mag(i(vc3)) / omega
echo "c_a_p = $&c_a_p"
echo "c_a_n = $&c_a_n"
echo "c_r_p = $&c_r_p"
echo "c_r_n = $&c_r_n"
echo "c_sense = $&c_sense"
echo "c_filter_1 = $&c_filter_1"
echo "c_filter_3_unit = $&c_filter_3_unit"
.endc
.end
