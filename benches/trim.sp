Rancap trim range and gain through the front end at full code
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor_stair.spice
.include benches/lib/supplies.spice
.include benches/lib/stair_drive.spice

* chop state A throughout, so every difference below cancels the offset
.param dc=-500f dstep=125f cpp=10p cpn=10p cexc=10p chop_start=40.02u
.option method=gear reltol=1e-4 rshunt=1e12 klu
.include benches/lib/frontend_core.spice
xsen exc inp inn stair mems_sensor_stair

* sensor from -500 to -250 fF at 8.3 us, to +250 fF at 12.3 us, to +500 fF at 16.3 us
vstair stair 0 pwl(0 0 8.3u 0 8.302u 2 12.3u 2 12.302u 6 16.3u 6 16.302u 8)

* trim code -127 up to 10.3 us, 0 up to 14.3 us, then +127, stepped in phase 1
vmag mag_raw 0 pwl(0 {dvdd} 10.3u {dvdd} 10.302u 0 14.3u 0 14.302u {dvdd})
vsign sign_raw 0 pwl(0 {dvdd} 10.3u {dvdd} 10.302u 0)
xdmag mag_raw mag bench_driver
xdsign sign_raw trim7 bench_driver
rmag0 mag trim0 1k
rmag1 mag trim1 1k
rmag2 mag trim2 1k
rmag3 mag trim3 1k
rmag4 mag trim4 1k
rmag5 mag trim5 1k
rmag6 mag trim6 1k

.control
set num_threads=1
save feoutp feoutn xdut.xfe.xp xdut.xfe.xn

echo "trim: transient to 18 us"
tran 20n 18u uic
let fed = v(feoutp) - v(feoutn)
let vcm = (v(xdut.xfe.xp) + v(xdut.xfe.xn)) / 2

* one sample per code and sensor value, at the end of phase 2
meas tran neg_full_low find fed at=7.97u
meas tran neg_full_high find fed at=9.97u
meas tran zero_low find fed at=11.97u
meas tran zero_high find fed at=13.97u
meas tran pos_full_low find fed at=15.97u
meas tran pos_full_high find fed at=17.97u

* gain from the sensor's own steps, 0.25 pF at full code and 0.5 pF at code 0
let gain_zero = (zero_high - zero_low) / 0.5
let gain_neg = (neg_full_high - neg_full_low) / 0.25
let gain_pos = (pos_full_high - pos_full_low) / 0.25
let change_neg = 100 * abs(gain_neg / gain_zero - 1)
let change_pos = 100 * abs(gain_pos / gain_zero - 1)
echo "gain_code0_v_per_pf = $&gain_zero"
echo "trim_gain_change_pct = $&change_neg"
echo "trim_gain_change_pct = $&change_pos"

* range of each sign against the sensor at -250 and +250 fF
let range_neg = 1e3 * (neg_full_high - zero_low) / gain_zero
let range_pos = 1e3 * (zero_high - pos_full_low) / gain_zero
let step_neg = range_neg / 127
let step_pos = range_pos / 127
echo "trim_range_ff = $&range_neg"
echo "trim_range_ff = $&range_pos"
echo "trim_mean_step_ff = $&step_neg"
echo "trim_mean_step_ff = $&step_pos"

* input common-mode step over phase 2
meas tran cm_neg_1 find vcm at=6.97u
meas tran cm_neg_2 find vcm at=7.97u
meas tran cm_zero_1 find vcm at=12.97u
meas tran cm_zero_2 find vcm at=13.97u
meas tran cm_pos_1 find vcm at=14.97u
meas tran cm_pos_2 find vcm at=15.97u
let cm_neg = 1e3 * abs(cm_neg_2 - cm_neg_1)
let cm_zero = 1e3 * abs(cm_zero_2 - cm_zero_1)
let cm_pos = 1e3 * abs(cm_pos_2 - cm_pos_1)
echo "cm_step_code0_mv = $&cm_zero"
echo "trim_cm_step_mv = $&cm_neg"
echo "trim_cm_step_mv = $&cm_pos"
.endc
.end
