auxiliary OTA as a unity-gain buffer, loop gain and supply current over the input range
vdd vdda 0 {vdd}
vss vssa 0 0
xdut inp fb out ibias vdda vssa aux_ota
vin inp 0 dc {vcmo}

* BIAS
* In the integrator the main OTA sources this current from one 10 uA finger of its PMOS mirror. A supply
* of its own keeps it out of the measured current.
vbiassupply biassupply 0 {vdd}
iaux biassupply ibias {ibias/2}

* LOOP BREAK
* The gate of inn draws no current at DC, so voltage injection alone gives the loop gain.
vinj fb out dc 0 ac 1

.control
let inputs = vector(11)*0.05 + 0.85
let loop_gain = vector(11)
let current_ua = vector(11)
let index = 0
while index lt 11
  let level = inputs[index]
  alter vin dc = $&level
  op
  let current_ua[index] = -i(vdd)*1e6
  ac lin 1 10 10
  let loop_gain[index] = real(-v(out)/v(fb))
  destroy all
  let index = index + 1
end

let loop_gain_min = vecmin(loop_gain)
let current_min_ua = vecmin(current_ua)
let current_max_ua = vecmax(current_ua)
let loop_gain_1v1 = loop_gain[5]
echo "loop_gain_min = $&loop_gain_min"
echo "loop_gain_1v1 = $&loop_gain_1v1"
echo "current_min_ua = $&current_min_ua"
echo "current_max_ua = $&current_max_ua"
foreach index 0 1 2 3 4 5 6 7 8 9 10
  let level = inputs[$index]
  let gain = loop_gain[$index]
  let current = current_ua[$index]
  echo "sweep $&level $&gain $&current"
end

* WAVEFORMS
* The sweep goes to sweep.txt in the run's folder, for the datasheet. Its vectors sit in the const
* plot, which has no scale, so they are copied into a plot of their own with the input as scale.
* The copies need new names, because let on a name that const holds writes into const.
setplot new
let sweep_input = const.inputs
let sweep_loop_gain = const.loop_gain
let sweep_current_ua = const.current_ua
setscale sweep_input
set wr_singlescale
set wr_vecnames
wrdata sweep.txt sweep_loop_gain sweep_current_ua
.endc
.end
