switch on-resistance and own capacitance against node voltage, transmission gate and NMOS switch
vdd vdda 0 {vdd}
vss vssa 0 0
vclk clk 0 {vdd}
vclkb clkb 0 0
xdut a b clk clkb c d vdda vssa switch_tg

* NODE
* One end of each switch sits on the node and the other 1 mV above it. The AC drive is on the
* first end only, so the capacitance is that of one terminal with the other held.
vnode node 0 0
vgatea a node dc 0 ac 1
vgateb b node 1m
vnmosc c node dc 0 ac 1
vnmosd d node 1m

.control
let points = 37
let node_mv = vector(points)*50
let tg_siemens = vector(points)
let nmos_siemens = vector(points)
let tg_cap_ff = vector(points)
let nmos_cap_ff = vector(points)

* SWEEP
* Each analysis opens a new plot, so the results go through variables into the constants plot.
let k = 0
while k lt points
  let volts = node_mv[k]/1000
  alter vnode dc = $&volts
  op
  let tg_now = -i(vgateb)/1m
  let nmos_now = -i(vnmosd)/1m
  set tg_g = $&tg_now
  set nmos_g = $&nmos_now
  ac lin 1 1meg 1meg
  let tg_now = 1e15*imag(-i(vgatea))/(2*pi*1e6)
  let nmos_now = 1e15*imag(-i(vnmosc))/(2*pi*1e6)
  set tg_cap = $&tg_now
  set nmos_cap = $&nmos_now
  setplot const
  let tg_siemens[k] = $tg_g
  let nmos_siemens[k] = $nmos_g
  let tg_cap_ff[k] = $tg_cap
  let nmos_cap_ff[k] = $nmos_cap
  destroy all
  let k = k + 1
end

* A switch that passes no current, or current the wrong way, at any point voids the run.
if (vecmin(tg_siemens) le 0) | (vecmin(nmos_siemens) le 0) | (vecmin(tg_cap_ff) le 0) | (vecmin(nmos_cap_ff) le 0)
  echo "Error: switch_ron: a conductance or capacitance is not positive"
  quit 1
end
let tg_ron_ohm = 1/tg_siemens
let nmos_ron_ohm = 1/nmos_siemens
set width=200
print node_mv tg_ron_ohm tg_cap_ff nmos_ron_ohm nmos_cap_ff

* WORST OVER EACH RANGE
* Both ends of a range belong to it.
let low = node_mv le 600
let mid = (node_mv ge 600) & (node_mv le 1300)
let high = node_mv ge 1300
let tg_ron_low_ohm = vecmax(tg_ron_ohm*low)
let tg_ron_mid_ohm = vecmax(tg_ron_ohm*mid)
let tg_ron_high_ohm = vecmax(tg_ron_ohm*high)
let tg_cap_mid_ff = vecmax(tg_cap_ff*mid)
let nmos_ron_low_ohm = vecmax(nmos_ron_ohm*low)
let nmos_cap_low_ff = vecmax(nmos_cap_ff*low)
echo "tg_ron_low_ohm = $&tg_ron_low_ohm"
echo "tg_ron_mid_ohm = $&tg_ron_mid_ohm"
echo "tg_ron_high_ohm = $&tg_ron_high_ohm"
echo "tg_cap_mid_ff = $&tg_cap_mid_ff"
echo "nmos_ron_low_ohm = $&nmos_ron_low_ohm"
echo "nmos_cap_low_ff = $&nmos_cap_low_ff"

* TIME CONSTANTS
* The switch's own capacitance is added to the capacitor's at each point.
foreach unit 288 576 600
  let tg_tau = 1e-6*vecmax(tg_ron_ohm*($unit + tg_cap_ff)*mid)
  let nmos_tau = 1e-6*vecmax(nmos_ron_ohm*($unit + nmos_cap_ff)*low)
  echo "tg_tau_{$unit}ff_ns = $&tg_tau"
  echo "nmos_tau_{$unit}ff_ns = $&nmos_tau"
end
.endc
.end
