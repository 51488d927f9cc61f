* Stand-in integrator for the integrator_step bench whose outputs are drawn, not simulated, at the
* bench's step times (t0 at 12.5, 37.5, 153.1 and 268.7 ns). The differential output walks 0, 0.25,
* 0.5, 0.25, 0 V times the bench's first, reaching each level 3 ns after its step's t0. In steps 2 to 4
* it is then off by a deviation of tdevRS times the 0.25 V step (R the run: 1 for first = 1, 2 for
* first = -1, 3 for assist = 0; S the step), held to t0 + 10 ns and gone by t0 + 40 ns. With tpeak
* set, the deviation is zero at t0 + 10 ns and peaks at tpeak times the step at t0 + 15 ns. The load
* follows the output from tload after each t0 to the fall of p2 and sits at vcmo before. The supply
* draws tcur1 before 12.5 ns, tcur2 up to 37.5 ns and tcur3 after.
.param tdev12=0 tdev13=0 tdev14=0 tdev22=0 tdev23=0 tdev24=0 tdev32=0 tdev33=0 tdev34=0
.param tpeak=0 tload=3n tcur1=0 tcur2=0 tcur3=0
.subckt sc_integrator inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb p1e p1eb vdda vssa
rbias ibias vssa 10k
.param dev2={assist < 0.5 ? tdev32 : (first > 0 ? tdev12 : tdev22)}
.param dev3={assist < 0.5 ? tdev33 : (first > 0 ? tdev13 : tdev23)}
.param dev4={assist < 0.5 ? tdev34 : (first > 0 ? tdev14 : tdev24)}
.param level1={first*0.25} level2={first*0.5} level3={first*0.25} level4=0
.param held2={tpeak > 0 ? 0 : dev2*0.25} peak2={tpeak > 0 ? tpeak*0.25 : dev2*0.25}
.param held3={tpeak > 0 ? 0 : -dev3*0.25} peak3={tpeak > 0 ? -tpeak*0.25 : -dev3*0.25}
.param held4={tpeak > 0 ? 0 : -dev4*0.25} peak4={tpeak > 0 ? -tpeak*0.25 : -dev4*0.25}
vdiff diff vssa pwl(0 0 15.5n 0 15.6n {level1}
+ 40.5n {level1} 40.6n {level2+first*held2} 47.5n {level2+first*held2} 52.5n {level2+first*peak2} 77.5n {level2}
+ 156.1n {level2} 156.2n {level3+first*held3} 163.1n {level3+first*held3} 168.1n {level3+first*peak3} 193.1n {level3}
+ 271.7n {level3} 271.8n {level4+first*held4} 278.7n {level4+first*held4} 283.7n {level4+first*peak4} 308.7n {level4})
bgate gate vssa v = ((time > 12.5n + tload) && (time < 24.45n)) || ((time > 37.5n + tload) && (time < 140.05n))
+ || ((time > 153.1n + tload) && (time < 255.65n)) || ((time > 268.7n + tload) && (time < 371.25n)) ? 1 : 0
bp outp vssa v = {vcmo} + v(diff)/2
bn outn vssa v = {vcmo} - v(diff)/2
blp loadp vssa v = {vcmo} + v(gate)*v(diff)/2
bln loadn vssa v = {vcmo} - v(gate)*v(diff)/2
bsupply vdda vssa i = time < 12.5n ? tcur1 : (time < 37.5n ? tcur2 : tcur3)
.ends sc_integrator
