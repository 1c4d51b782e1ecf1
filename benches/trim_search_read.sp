Rancap front-end reads for the trim search
.include circuits/frontend.spice
.include circuits/lpf.spice
.include circuits/rancap_core.spice
.include benches/lib/sensor.spice
.include benches/lib/supplies.spice
.include benches/lib/stair_drive.spice

* chop state A throughout; the deck's caller sets dc, the bit levels and read_end
.param dstep=0 cpp=10p cpn=10p cexc=10p chop_start=40.02u
.option method=gear reltol=1e-4 rshunt=1e12 klu
.include benches/lib/frontend_core.spice
xsen exc inp inn mems_sensor
.csparam read_end={read_end}

* first code up to 8.3 us, the second after it, each bit through 1 kohm
vt0 t0_src 0 pwl(0 {first0} 8.3u {first0} 8.302u {second0})
vt1 t1_src 0 pwl(0 {first1} 8.3u {first1} 8.302u {second1})
vt2 t2_src 0 pwl(0 {first2} 8.3u {first2} 8.302u {second2})
vt3 t3_src 0 pwl(0 {first3} 8.3u {first3} 8.302u {second3})
vt4 t4_src 0 pwl(0 {first4} 8.3u {first4} 8.302u {second4})
vt5 t5_src 0 pwl(0 {first5} 8.3u {first5} 8.302u {second5})
vt6 t6_src 0 pwl(0 {first6} 8.3u {first6} 8.302u {second6})
vt7 t7_src 0 pwl(0 {first7} 8.3u {first7} 8.302u {second7})
rt0 t0_src trim0 1k
rt1 t1_src trim1 1k
rt2 t2_src trim2 1k
rt3 t3_src trim3 1k
rt4 t4_src trim4 1k
rt5 t5_src trim5 1k
rt6 t6_src trim6 1k
rt7 t7_src trim7 1k

.control
set num_threads=1
save feoutp feoutn
tran 20n $&read_end uic
let fed = v(feoutp) - v(feoutn)
meas tran first_read find fed at=7.97u
echo "first_read_v = $&first_read"
if read_end gt 9e-6
  meas tran second_read find fed at=9.97u
  echo "second_read_v = $&second_read"
end
.endc
.end
