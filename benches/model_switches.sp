Rancap charge injected by the chopper and autozero switches as they open
vsupply avdd 0 {vdd}
vmidsrc vmid 0 {vex/2}

* gates open at 100 ns with 1 ns edges from 1 kohm
ven ens 0 pwl(0 {vdd} 100n {vdd} 101n 0)
venb enbs 0 pwl(0 0 100n 0 101n {vdd})
ren ens en 1k
renb enbs enb 1k

* input chopper: pin side and input node both floating near VMID
xchop pin node en enb avdd 0 tg_wide
cpin pin 0 {c_pin_side}
cnode node 0 {c_node_chop}
rpin pin vmid 1e12
rnode node vmid 1e12

* autozero: OTA output side held, input node floating
xaz vmid aznode en enb avdd 0 tg_small
caz aznode 0 {c_node_az}
raz aznode vmid 1e12

* on-resistance of each gate at VMID, 1 uA through it
xronwide vmid wideout avdd 0 avdd 0 tg_wide
xronsmall vmid smallout avdd 0 avdd 0 tg_small
iwide wideout 0 1u
ismall smallout 0 1u

.option method=gear reltol=1e-4 klu
.control
set num_threads=1
save pin node aznode wideout smallout vmid
op
let r_wide = (v(vmid) - v(wideout)) / 1u
let r_small = (v(vmid) - v(smallout)) / 1u
echo "r_wide = $&r_wide"
echo "r_small = $&r_small"
tran 0.1n 400n

* measure against VMID, so that the small steps keep their digits
let pin_offset = v(pin) - v(vmid)
let node_offset = v(node) - v(vmid)
let az_offset = v(aznode) - v(vmid)
meas tran pin_before find pin_offset at=99n
meas tran pin_after find pin_offset at=400n
meas tran node_before find node_offset at=99n
meas tran node_after find node_offset at=400n
meas tran az_before find az_offset at=99n
meas tran az_after find az_offset at=400n

* voltage steps left on each side, which the bench turns into charge
let pin_step = pin_after - pin_before
let node_step = node_after - node_before
let az_step = az_after - az_before
echo "pin_step = $&pin_step"
echo "node_step = $&node_step"
echo "az_step = $&az_step"
.endc
.end
