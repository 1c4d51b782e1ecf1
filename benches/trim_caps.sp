Rancap trim group weights from the front-end capacitor cell
* Each group is driven in antiphase on its INP and INN arrays, as the trim
* switches drive it, and its weight is the differential charge into the pins,
* the sensor capacitance difference it stands for.
xcaps xp xn fbp fbn rbot inp inn tp0 tp1 tp2 tp3 tp4 tp5 tp6 tn0 tn1 tn2 tn3 tn4 tn5 tn6 0 fe_caps

* pins and plates held at ground
vinp inp 0 dc 0
vinn inn 0 dc 0
vxp xp 0 dc 0
vxn xn 0 dc 0
vfbp fbp 0 dc 0
vfbn fbn 0 dc 0
vrbot rbot 0 dc 0

* group drives, switched on one group at a time
vtp0 tp0 0 dc 0 ac 0
vtp1 tp1 0 dc 0 ac 0
vtp2 tp2 0 dc 0 ac 0
vtp3 tp3 0 dc 0 ac 0
vtp4 tp4 0 dc 0 ac 0
vtp5 tp5 0 dc 0 ac 0
vtp6 tp6 0 dc 0 ac 0
vtn0 tn0 0 dc 0 ac 0
vtn1 tn1 0 dc 0 ac 0
vtn2 tn2 0 dc 0 ac 0
vtn3 tn3 0 dc 0 ac 0
vtn4 tn4 0 dc 0 ac 0
vtn5 tn5 0 dc 0 ac 0
vtn6 tn6 0 dc 0 ac 0

.control
set num_threads=1
let omega = 2 * pi * 100e3
let weight = vector(7)

* read the weight of each group
let group = 0
while group lt 7
  alter vtp$&group acmag = 1
  alter vtn$&group acmag = -1
  ac lin 1 100k 100k
  let const.weight[group] = (imag(i(vinp)) - imag(i(vinn))) / (2 * omega)
  let weight_ff = weight[group] * 1e15
  echo "trim_group_weight_ff_$&group = $&weight_ff"
  alter vtp$&group acmag = 0
  alter vtn$&group acmag = 0
  setplot const
  destroy ac1
  let const.group = group + 1
end

* step to every code from its lower neighbour
let unit = 0
let step_max = -1
let step_min = 1
let code = 1
let previous = 0
let steps = vector(127)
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
.endc
.end
