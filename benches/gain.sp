Rancap front-end gain change between 2 pF and 10 pF parasitic
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice
.include benches/lib/drive.spice

.param dc=250f dstep=0 cpp=10p cpn=10p cexc=10p
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor

.control
set num_threads=1
save feoutp feoutn xdut.xfe.xp xdut.xfe.xn

* 10 pF, both signs; each sample at the end of phase 2 of both chop states
tran 20n 8u
let fed = v(feoutp) - v(feoutn)
let vcm = (v(xdut.xfe.xp) + v(xdut.xfe.xn)) / 2
meas tran b10p find fed at=7.97u
meas tran a10p find fed at=5.97u
meas tran cm10_p1 find vcm at=4.97u
meas tran cm10_p2 find vcm at=5.97u
set b10p = "$&b10p"
set a10p = "$&a10p"
set cm10_p1 = "$&cm10_p1"
set cm10_p2 = "$&cm10_p2"
alterparam dc=-250f
reset
tran 20n 8u
let fed = v(feoutp) - v(feoutn)
meas tran b10n find fed at=7.97u
meas tran a10n find fed at=5.97u
set b10n = "$&b10n"
set a10n = "$&a10n"

* 2 pF, both signs
alterparam cpp=2p
alterparam cpn=2p
alterparam dc=250f
reset
tran 20n 8u
let fed = v(feoutp) - v(feoutn)
let vcm = (v(xdut.xfe.xp) + v(xdut.xfe.xn)) / 2
meas tran b2p find fed at=7.97u
meas tran a2p find fed at=5.97u
meas tran cm2_p1 find vcm at=4.97u
meas tran cm2_p2 find vcm at=5.97u
set b2p = "$&b2p"
set a2p = "$&a2p"
set cm2_p1 = "$&cm2_p1"
set cm2_p2 = "$&cm2_p2"
alterparam dc=-250f
reset
tran 20n 8u
let fed = v(feoutp) - v(feoutn)
meas tran b2n find fed at=7.97u
meas tran a2n find fed at=5.97u

* gain over both chop states, change against 10 pF
let g10 = ($a10p - ($a10n) + ($b10p) - ($b10n)) / 1.0
let g2 = ($a2p - a2n + ($b2p) - b2n) / 1.0
let change = 100 * abs(g2 - g10) / g10
let step10 = 1000 * ($cm10_p2 - ($cm10_p1))
let step2 = 1000 * ($cm2_p2 - ($cm2_p1))
echo "gain_10p_v_per_pf = $&g10"
echo "gain_2p_v_per_pf = $&g2"
echo "change_pct = $&change"
echo "input_cm_step_10p_mv = $&step10"
echo "input_cm_step_2p_mv = $&step2"
.endc
.end
