Rancap front-end core, capacitance from its outputs back to its inputs
vsupply avdd_src 0 {vdd}
rsupply avdd_src avdd 10
csupply avdd 0 1n
vpd pd 0 0
vpdb pdb 0 {vdd}
ibias 0 ibias 10u
ribias ibias 0 100meg
vcm vcmc 0 {vcmc_op}

* inputs and outputs held at their operating levels, a differential AC swing on the outputs
vgp gp 0 dc {vex/2}
vgn gn 0 dc {vex/2}
vop outp 0 dc {vex/2} ac 0.5
von outn 0 dc {vex/2} ac 0.5 180
xota gp gn outp outn vcmc vbcm ibias pd pdb avdd 0 ota_fc

.control
set num_threads=1
ac lin 1 100k 100k

* charge into each input per volt of its own feedback output (inp from outn, inn from outp)
let omega = 2 * pi * 100e3
let coupling_p = -imag(i(vgp)) / omega / 0.5
let coupling_n = imag(i(vgn)) / omega / 0.5
let core_coupling = (coupling_p + coupling_n) / 2
echo "core_coupling = $&core_coupling"
.endc
.end
