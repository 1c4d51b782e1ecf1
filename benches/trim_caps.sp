Rancap trim group weights from the front-end capacitors and trim switches
* The switches hold one group at a time on the drive nodes, which move in
* antiphase as the C_R bottom plate and EXC do. A group's weight is the
* differential charge into the pins, the sensor capacitance difference that
* it stands for.
xcaps xp xn fbp fbn rbot inp inn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 0 fe_caps
xtrim tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 rbot exc vmid
+ t0 t1 t2 t3 t4 t5 t6 t0b t1b t2b t3b t4b t5b t6b ts tsb avdd 0 trim_switch
.csparam vdd={vdd}

* supplies, pins and plates at their phase-1 levels
vavdd avdd 0 {vdd}
vvmid vmid 0 {vex / 2}
vinp inp 0 {vex / 2}
vinn inn 0 {vex / 2}
vxp xp 0 {vex / 2}
vxn xn 0 {vex / 2}
vfbp fbp 0 {vex / 2}
vfbn fbn 0 {vex / 2}

* drive nodes in antiphase
vrbot rbot 0 dc {vex / 2} ac 1
vexc exc 0 dc {vex / 2} ac -1

* code lines, one group at a time
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vt5 t5 0 0
vt6 t6 0 0
vt0b t0b 0 {vdd}
vt1b t1b 0 {vdd}
vt2b t2b 0 {vdd}
vt3b t3b 0 {vdd}
vt4b t4b 0 {vdd}
vt5b t5b 0 {vdd}
vt6b t6b 0 {vdd}
vts ts 0 0
vtsb tsb 0 {vdd}

.option method=gear
.control
set num_threads=1
let omega = 2 * pi * 100e3
let weight = vector(7)
let steps = vector(127)

* weights of each group for sign 0, then sign 1
foreach sign 0 1
  if $sign = 1
    alter @vts[dc] = vdd
    alter @vtsb[dc] = 0
  end
  foreach group 0 1 2 3 4 5 6
    alter @vt{$group}[dc] = vdd
    alter @vt{$group}b[dc] = 0
    ac lin 1 100k 100k
    let charge = (imag(i(vinp)) - imag(i(vinn))) / (2 * omega)
    let const.weight[$group] = charge * (1 - 2 * $sign)
    let weight_ff = charge * (1 - 2 * $sign) * 1e15
    echo "trim_group_weight_ff_$group = $&weight_ff"
    setplot const
    destroy ac1
    alter @vt{$group}[dc] = 0
    alter @vt{$group}b[dc] = vdd
  end

  * step to every code from its lower neighbour
  let code = 1
  let previous = 0
  while code le 127
    let value = 0
    let group = 0
    while group lt 7
      let bit = floor(code / 2^group) - 2 * floor(code / 2^(group + 1))
      let value = value + bit * weight[group]
      let group = group + 1
    end
    let steps[code - 1] = value - previous
    let previous = value
    let code = code + 1
  end
  let range_ff = previous * 1e15
  let mean_step = previous / 127
  let step_max_ff = vecmax(steps) * 1e15
  let step_min_ff = vecmin(steps) * 1e15
  let dnl_step = vecmax(abs(steps - mean_step)) / mean_step
  echo "trim_range_cell_ff = $&range_ff"
  echo "trim_step_max_ff = $&step_max_ff"
  echo "trim_step_min_ff = $&step_min_ff"
  echo "trim_dnl_step = $&dnl_step"
end
.endc
.end
