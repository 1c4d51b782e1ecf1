Rancap front-end output headroom against the sensor base capacitance
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice
.include benches/lib/frontend_drive.spice

.param dc=0 dstep=0 cpp=10p cpn=10p cexc=10p cbase=1p trim_code=0 trim_sign=0
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor cbase={cbase}

.control
set num_threads=1
save feoutp feoutn xdut.xfe.op xdut.xfe.on

* sweep the base capacitance and three inputs
* Each run reads FEOUT over 7 to 12 us, both phases and both chop states,
* and the samples of state A at 10 us and state B at 12 us.
foreach base 0.9 1.1
  let cap = $base * 1e-12
  alterparam cbase=$&cap
  foreach index 1 2 3
    if $index = 1
      let value = -250e-15
    end
    if $index = 2
      let value = 250e-15
    end
    if $index = 3
      let value = 300e-15
    end
    alterparam dc=$&value
    reset
    echo "running cbase $base pF, dc $&value"
    tran 20n 12u uic
    let fed = v(feoutp) - v(feoutn)
    let vcm = (v(xdut.xfe.op) + v(xdut.xfe.on)) / 2
    meas tran pmin min v(feoutp) from=7u to=12u
    meas tran pmax max v(feoutp) from=7u to=12u
    meas tran nmin min v(feoutn) from=7u to=12u
    meas tran nmax max v(feoutn) from=7u to=12u
    meas tran state_a find fed at=9.97u
    meas tran state_b find fed at=11.97u
    meas tran cm_end find vcm at=9.97u
    let low = (pmin + nmin - abs(pmin - nmin)) / 2
    let high = (pmax + nmax + abs(pmax - nmax)) / 2
    echo "feout_min_v = $&low"
    echo "feout_max_v = $&high"
    echo "output_cm_v = $&cm_end"
    set a{$index} = "$&state_a"
    set b{$index} = "$&state_b"
  end

  * incremental gain from 250 to 300 fF against the gain over +/-250 fF
  let span_a = ($a2 - ($a1)) / 0.5
  let span_b = ($b2 - ($b1)) / 0.5
  let step_a = ($a3 - ($a2)) / 0.05
  let step_b = ($b3 - ($b2)) / 0.05
  let dev_a = 100 * (step_a / span_a - 1)
  let dev_b = 100 * (step_b / span_b - 1)
  echo "gain_v_per_pf = $&span_a"
  echo "gain_v_per_pf = $&span_b"
  echo "gain_step_deviation_pct = $&dev_a"
  echo "gain_step_deviation_pct = $&dev_b"
end
.endc
.end
