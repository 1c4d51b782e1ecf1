Rancap front-end output headroom at full trim code
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice
.include benches/lib/frontend_drive.spice

* trim_shift is the full-code trim at the corner's MIM density: 391 fF at tt
* in the drawn cell, 423 fF at the high MIM corner (ss) and 359 fF at the low
* one (ff), from the trim bench; set it with --at trim_shift=423f
.param trim_shift=391f net=0 side=1
.param shift={trim_shift}
.param dc={net + side * shift} dstep=0 cpp=10p cpn=10p cexc=10p cbase=1p trim_code=127 trim_sign=0
.option method=gear reltol=1e-4 rshunt=1e12
.include benches/lib/frontend_bench.spice
xsen exc inp inn mems_sensor cbase={cbase}

.control
set num_threads=1
save feoutp feoutn xdut.xfe.op xdut.xfe.on

* sweep the sign, the base capacitance and the net input
* The sensor sits trim_shift beyond the net input, on the side that the sign
* subtracts, so FEOUT spans the same range as at code 0.
foreach sign 0 1
  alterparam trim_sign=$sign
  if $sign = 0
    alterparam side=1
  else
    alterparam side=-1
  end
  foreach base 0.9 1.1
    let cap = $base * 1e-12
    alterparam cbase=$&cap
    foreach net -250 250
      let value = $net * 1e-15
      alterparam net=$&value
      reset
      echo "running sign $sign, cbase $base pF, net $net fF"
      tran 20n 12u uic
      let fed = v(feoutp) - v(feoutn)
      let vcm = (v(xdut.xfe.op) + v(xdut.xfe.on)) / 2
      meas tran pmin min v(feoutp) from=7u to=12u
      meas tran pmax max v(feoutp) from=7u to=12u
      meas tran nmin min v(feoutn) from=7u to=12u
      meas tran nmax max v(feoutn) from=7u to=12u
      meas tran state_a find fed at=9.97u
      meas tran cm_end find vcm at=9.97u
      let low = (pmin + nmin - abs(pmin - nmin)) / 2
      let high = (pmax + nmax + abs(pmax - nmax)) / 2
      echo "feout_min_v = $&low"
      echo "feout_max_v = $&high"
      echo "feout_state_a_v = $&state_a"
      echo "output_cm_v = $&cm_end"
    end
  end
end
.endc
.end
