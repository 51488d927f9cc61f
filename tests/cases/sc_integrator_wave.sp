* Stand-in integrator for the integrator_step bench whose outputs are drawn, not simulated. Before t0
* (59.6 ns in the bench) the outputs sit at vcmo +- 0.125 V, as after the bench's first step. From
* t0 + 3 ns the differential output is the final value plus a deviation of tdev times the 0.25 V step,
* held to t0 + 10 ns and gone by t0 + 40 ns. tdev depends on the bench's sign and assist. With tpeak set,
* the deviation is zero at t0 + 10 ns and peaks at tpeak times the step at t0 + 15 ns. The load
* follows the output from tload on and sits at vcmo before. The supply draws tcur1 before t0 - 40 ns,
* tcur2 up to t0 and tcur3 after.
.subckt sc_integrator inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb vdda vssa
rbias ibias vssa 10k
.param tzero=59.6n
.param dev={assist > 0.5 ? (sign > 0 ? tonplus : tonminus) : (sign > 0 ? toffplus : toffminus)}
.param final={0.25 + sign*0.25}
.param held={tpeak > 0 ? 0 : dev*0.25}
.param peak={tpeak > 0 ? tpeak*0.25 : dev*0.25}
vdiff diff vssa pwl(0 0.25 {tzero+3n} 0.25 {tzero+3.1n} {final+held} {tzero+10n} {final+held} {tzero+15n} {final+peak} {tzero+40n} {final})
bgate gate vssa v = time > tload ? 1 : 0
bp outp vssa v = {vcmo} + v(diff)/2
bn outn vssa v = {vcmo} - v(diff)/2
blp loadp vssa v = {vcmo} + v(gate)*v(diff)/2
bln loadn vssa v = {vcmo} - v(gate)*v(diff)/2
bsupply vdda vssa i = time < tzero - 40n ? tcur1 : (time < tzero ? tcur2 : tcur3)
.ends sc_integrator
