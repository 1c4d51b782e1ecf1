Rancap front-end gain change between 2 pF and 10 pF parasitic
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor_stair.spice
.include benches/lib/supplies.spice
.include benches/lib/stair_drive.spice

.param dc=-250f dstep=62.5f cpp=10p cpn=10p cexc=10p chop_start=8.02u trim_code=0 trim_sign=0
.option method=gear reltol=8e-5 rshunt=1e12 klu
.include benches/lib/frontend_bench.spice
xsen exc inp inn stair mems_sensor_stair

* the whole step from -250 to +250 fF in the phase 1 that starts at 10 us
vstair stair 0 pwl(0 0 10.3u 0 10.302u 8)

.control
set num_threads=1
save feoutp feoutn xdut.xfe.xp xdut.xfe.xn

* one run at 10 pF and one at 2 pF on each input and on EXC
* Each run reads -250 fF in state A at 8 us and B at 10 us, +250 fF in A at
* 12 us and B at 14 us, and the settling over the last 100 ns of each sample.
foreach par 10 2
  let cap = $par * 1e-12
  alterparam cpp=$&cap
  alterparam cpn=$&cap
  alterparam cexc=$&cap
  reset
  echo "gain: $par pF, transient to 14 us"
  tran 20n 14u uic
  let fed = v(feoutp) - v(feoutn)
  let vcm = (v(xdut.xfe.xp) + v(xdut.xfe.xn)) / 2
  let total = 0
  foreach instant 7.97 9.97 11.97 13.97
    let at_sample = $instant * 1e-6
    let at_before = at_sample - 100e-9
    meas tran sample find fed at=$&at_sample
    meas tran before find fed at=$&at_before
    let settle = 1e6 * abs(sample - before)
    echo "settle_uv = $&settle"
    if $instant < 11
      let total = total - sample
    else
      let total = total + sample
    end
  end
  set gain{$par} = "$&total"

  * input common-mode step over phase 2 at -250 fF
  meas tran cm_phase1 find vcm at=6.97u
  meas tran cm_phase2 find vcm at=7.97u
  let step = 1000 * (cm_phase2 - cm_phase1)
  set step{$par} = "$&step"
end

* gain over both chop states, change against 10 pF
let g10 = $gain10
let g2 = $gain2
let change = 100 * abs(g2 - g10) / g10
let step10 = $step10
let step2 = $step2
echo "gain_10p_v_per_pf = $&g10"
echo "gain_2p_v_per_pf = $&g2"
echo "change_pct = $&change"
echo "input_cm_step_10p_mv = $&step10"
echo "input_cm_step_2p_mv = $&step2"
.endc
.end
