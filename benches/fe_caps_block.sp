* Front-end capacitors alone, coupling of each input plate to the other side's feedback plate

* fe_caps with every port on a source at VMID
* Each copy drives one input plate with AC and holds the other ports at AC
* ground, so the current of a held port is its capacitance to the driven plate.
.subckt fe_caps_drive vss axp=0 axn=0
vxp xp 0 dc {vex/2} ac {axp}
vxn xn 0 dc {vex/2} ac {axn}
vfbp fbp 0 dc {vex/2}
vfbn fbn 0 dc {vex/2}
vrbot rbot 0 dc {vex/2}
vinp inp 0 dc {vex/2}
vinn inn 0 dc {vex/2}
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
.ends fe_caps_drive

xdrivexp 0 fe_caps_drive axp=1
xdrivexn 0 fe_caps_drive axn=1

.control
set num_threads=1
ac lin 1 100k 100k

* capacitance from the current at 100 kHz; a held source sees +j omega C
let omega = 2 * pi * 100e3
let c_a_p = imag(i(v.xdrivexp.vfbp)) / omega
let c_r_p = imag(i(v.xdrivexp.vrbot)) / omega
let c_a_n = imag(i(v.xdrivexn.vfbn)) / omega
let c_r_n = imag(i(v.xdrivexn.vrbot)) / omega
let ratio_p = c_r_p / c_a_p
let ratio_n = c_r_n / c_a_n
let c_a_p_ff = c_a_p * 1e15
let c_r_p_ff = c_r_p * 1e15
let c_a_n_ff = c_a_n * 1e15
let c_r_n_ff = c_r_n * 1e15
echo "c_a_p_ff = $&c_a_p_ff"
echo "c_r_p_ff = $&c_r_p_ff"
echo "ratio_p = $&ratio_p"
echo "c_a_n_ff = $&c_a_n_ff"
echo "c_r_n_ff = $&c_r_n_ff"
echo "ratio_n = $&ratio_n"

* the cross coupling, xp to fbn and xn to fbp, both judged
let cross_p = abs(imag(i(v.xdrivexp.vfbn))) / omega * 1e18
let cross_n = abs(imag(i(v.xdrivexn.vfbp))) / omega * 1e18
echo "cross_coupling_af = $&cross_p"
echo "cross_coupling_af = $&cross_n"
.endc
.end
