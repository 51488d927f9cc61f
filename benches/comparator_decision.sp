StrongARM comparator decision time, decision errors and energy over four clock periods
vdd vdda 0 {vdd}
vss vssa 0 0
vclk clk 0 pulse(0 {vdd} 10n 100p 100p 12.4n 25n)
xdut inp inn clk outp outn q qb vdda vssa strongarm
cq q 0 10f
cqb qb 0 10f

* INPUT SEQUENCE
* Each period starts in reset, takes its input 0.5 ns in and evaluates from 10 ns: +0.5 V, -1 mV,
* -0.5 V, +1 mV, split evenly about vcmo.
vcm cm 0 {vcmo}
vinp inp cm pwl(0 0.25 25.5n 0.25 25.6n -0.5m 50.5n -0.5m 50.6n -0.25 75.5n -0.25 75.6n 0.5m)
vinn inn cm pwl(0 -0.25 25.5n -0.25 25.6n 0.5m 50.5n 0.5m 50.6n 0.25 75.5n 0.25 75.6n -0.5m)

* The held outputs start opposite to the first decision, because an operating point can leave the
* latch balanced and drawing crowbar current through the first reset.
.ic v(q)=0 v(qb)={vdd}

.control
tran 20p 100n
let half = v(vdda)[0]/2

* HELD OUTPUTS
* Read 2.3 ns into each reset, so that a latch that does not hold counts as wrong.
meas tran q_end0 find v(q) at=24.9n
meas tran qb_end0 find v(qb) at=24.9n
meas tran q_end1 find v(q) at=49.9n
meas tran qb_end1 find v(qb) at=49.9n
meas tran q_end2 find v(q) at=74.9n
meas tran qb_end2 find v(qb) at=74.9n
meas tran q_end3 find v(q) at=99.9n
meas tran qb_end3 find v(qb) at=99.9n
let wrong_decisions = 0
if q_end0 < half or qb_end0 > half
  let wrong_decisions = wrong_decisions + 1
end
if q_end1 > half or qb_end1 < half
  let wrong_decisions = wrong_decisions + 1
end
if q_end2 > half or qb_end2 < half
  let wrong_decisions = wrong_decisions + 1
end
if q_end3 < half or qb_end3 > half
  let wrong_decisions = wrong_decisions + 1
end
echo "wrong_decisions = $&wrong_decisions"

* DECISION TIME
* q falls in the -1 mV period and qb in the +1 mV one, each before that period's read-out. An output
* that does not fall there leaves its measure failed and no decision time.
meas tran clk_rise1 when v(clk)=$&half rise=2
meas tran clk_rise3 when v(clk)=$&half rise=4
let q_fall = 0
let qb_fall = 0
meas tran q_fall when v(q)=$&half fall=1 from=35n to=49.9n
meas tran qb_fall when v(qb)=$&half fall=1 from=85n to=99.9n
if q_fall > 0 and qb_fall > 0
  let decision_time_ps = (q_fall - clk_rise1)*1e12
  let other_ps = (qb_fall - clk_rise3)*1e12
  if other_ps > decision_time_ps
    let decision_time_ps = other_ps
  end
  echo "decision_time_ps = $&decision_time_ps"
end

* ENERGY
* The clock source's share is v(clk) times its own current, which is what a driver at the clock's
* level would deliver.
let supply_power = -v(vdda)*i(vdd)
let clock_power = -v(clk)*i(vclk)
meas tran supply_energy integ supply_power from=0 to=100n
meas tran clock_energy integ clock_power from=0 to=100n
let energy_fj = (supply_energy + clock_energy)/4*1e15
echo "energy_fj = $&energy_fj"
.endc
.end
