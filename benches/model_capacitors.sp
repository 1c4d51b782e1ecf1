Rancap capacitors of the front-end cells and the filter at the corner
vsupply avdd 0 {vdd}

* fe_caps with every port on a source at VMID
* Each copy drives one port with AC and holds the others at AC ground, so the
* current of a held port is its capacitance to the driven one.
.subckt fe_caps_probe vss axp=0 axn=0 ainp=0 ainn=0
vxp xp 0 dc {vex/2} ac {axp}
vxn xn 0 dc {vex/2} ac {axn}
vfbp fbp 0 dc {vex/2}
vfbn fbn 0 dc {vex/2}
vrbot rbot 0 dc {vex/2}
vinp inp 0 dc {vex/2} ac {ainp}
vinn inn 0 dc {vex/2} ac {ainn}
vtp0 tp0 0 dc {vex/2}
vtp1 tp1 0 dc {vex/2}
vtp2 tp2 0 dc {vex/2}
vtp3 tp3 0 dc {vex/2}
vtp4 tp4 0 dc {vex/2}
vtp5 tp5 0 dc {vex/2}
vtp6 tp6 0 dc {vex/2}
vtn0 tn0 0 dc {vex/2}
vtn1 tn1 0 dc {vex/2}
vtn2 tn2 0 dc {vex/2}
vtn3 tn3 0 dc {vex/2}
vtn4 tn4 0 dc {vex/2}
vtn5 tn5 0 dc {vex/2}
vtn6 tn6 0 dc {vex/2}
xcaps xp xn fbp fbn rbot inp inn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 vss fe_caps
.ends fe_caps_probe

xdrivexp 0 fe_caps_probe axp=1
xdrivexn 0 fe_caps_probe axn=1
xdriveinp 0 fe_caps_probe ainp=1
xdriveinn 0 fe_caps_probe ainn=1

* cmfb_sc in the refresh state it holds in phase 2, sense input driven
vsp sp 0 dc {vex/2} ac 1
vsn sn 0 dc {vex/2}
vvcmc vcmc 0 dc {vex/2}
vvcmref vcmref 0 dc {vex/2}
vvbref vbref 0 dc {vex/2}
vpsense psense 0 0
vpsenseb psenseb 0 {vdd}
vpref pref 0 {vdd}
vprefb prefb 0 0
xcmfb sp sn vcmc vcmref vbref psense psenseb pref prefb avdd 0 cmfb_sc

* filter capacitors, sized as in lpf
vc1 c1 0 dc 0 ac 1
vc3 c3 0 dc 0 ac 1
xc1 c1 0 cap_cmim w={w_c1} l={l_c1}
xc3 c3 0 cap_cmim w={w_c3} l={l_c3}

.control
set num_threads=1
set numdgt=10
ac lin 1 100k 100k

* capacitance from the current at 100 kHz
* A driven source sees -j omega C, a held one +j omega C. Print keeps ten
* digits where echo keeps six, enough to split a node's total into its parts.
let omega = 2 * pi * 100e3
let c_a_p = imag(i(v.xdrivexp.vfbp)) / omega
let c_r_p = imag(i(v.xdrivexp.vrbot)) / omega
let c_xp = -imag(i(v.xdrivexp.vxp)) / omega
let c_a_n = imag(i(v.xdrivexn.vfbn)) / omega
let c_r_n = imag(i(v.xdrivexn.vrbot)) / omega
let c_xn = -imag(i(v.xdrivexn.vxn)) / omega
let c_pin_p = -imag(i(v.xdriveinp.vinp)) / omega
let c_pin_n = -imag(i(v.xdriveinn.vinn)) / omega
let c_sense = -imag(i(vsp)) / omega
let c_filter_1 = -imag(i(vc1)) / omega
let c_filter_3_unit = -imag(i(vc3)) / omega
print c_a_p
print c_r_p
print c_xp
print c_a_n
print c_r_n
print c_xn
print c_pin_p
print c_pin_n
print c_sense
print c_filter_1
print c_filter_3_unit

* trim group weights from the pin to each group
foreach side p n
  foreach group 0 1 2 3 4 5 6
    let c_trim_{$side}_{$group} = imag(i(v.xdrivein{$side}.vt{$side}{$group})) / omega
    print c_trim_{$side}_{$group}
  end
end
.endc
.end
