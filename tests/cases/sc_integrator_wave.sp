* DRAWN DEVIATIONS
* tdevR_K is in percent of the step of period K of run R, and tfrac adds the same percent to every
* step. tvolt adds a fixed differential voltage to every step, whatever its size.
.param tdev1_1=0 tdev1_2=0 tdev1_3=0 tdev1_4=0 tdev1_5=0 tdev1_6=0 tdev1_7=0 tdev1_8=0 tdev1_9=0
+ tdev1_10=0
.param tdev2_1=0 tdev2_2=0 tdev2_3=0 tdev2_4=0 tdev2_5=0
.param tfrac=0 tvolt=0 tpeak=0 tload=3n tcur1=0 tcur2=0 tcur3=0

.subckt sc_integrator inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb p1e p1eb vdda vssa
rbias ibias vssa 10k

* LEVELS AND DEVIATIONS
* The outputs are drawn from the bench's own parameters, not simulated. Run 1 is the one whose first
* sample is positive.
.param level1={cs_cint*x1} level2={level1+cs_cint*x2} level3={level2+cs_cint*x3}
+ level4={level3+cs_cint*x4} level5={level4+cs_cint*x5} level6={level5+cs_cint*x6}
+ level7={level6+cs_cint*x7} level8={level7+cs_cint*x8} level9={level8+cs_cint*x9}
+ level10={level9+cs_cint*x10}
.param dev1={(x1 > 0 ? tdev1_1 : tdev2_1) + tfrac} dev2={(x1 > 0 ? tdev1_2 : tdev2_2) + tfrac}
+ dev3={(x1 > 0 ? tdev1_3 : tdev2_3) + tfrac} dev4={(x1 > 0 ? tdev1_4 : tdev2_4) + tfrac}
+ dev5={(x1 > 0 ? tdev1_5 : tdev2_5) + tfrac} dev6={tdev1_6 + tfrac} dev7={tdev1_7 + tfrac}
+ dev8={tdev1_8 + tfrac} dev9={tdev1_9 + tfrac} dev10={tdev1_10 + tfrac}
.param held1={sgn(x1)*(dev1/100*abs(cs_cint*x1) + tvolt)}
.param held2={tpeak > 0 ? 0 : sgn(x2)*(dev2/100*abs(cs_cint*x2) + tvolt)}
+ held3={tpeak > 0 ? 0 : sgn(x3)*(dev3/100*abs(cs_cint*x3) + tvolt)}
+ held4={tpeak > 0 ? 0 : sgn(x4)*(dev4/100*abs(cs_cint*x4) + tvolt)}
+ held5={tpeak > 0 ? 0 : sgn(x5)*(dev5/100*abs(cs_cint*x5) + tvolt)}
+ held6={tpeak > 0 ? 0 : sgn(x6)*(dev6/100*abs(cs_cint*x6) + tvolt)}
+ held7={tpeak > 0 ? 0 : sgn(x7)*(dev7/100*abs(cs_cint*x7) + tvolt)}
+ held8={tpeak > 0 ? 0 : sgn(x8)*(dev8/100*abs(cs_cint*x8) + tvolt)}
+ held9={tpeak > 0 ? 0 : sgn(x9)*(dev9/100*abs(cs_cint*x9) + tvolt)}
+ held10={tpeak > 0 ? 0 : sgn(x10)*(dev10/100*abs(cs_cint*x10) + tvolt)}
.param peak2={tpeak > 0 ? sgn(x2)*tpeak/100*abs(cs_cint*x2) : held2}
+ peak3={tpeak > 0 ? sgn(x3)*tpeak/100*abs(cs_cint*x3) : held3}
+ peak4={tpeak > 0 ? sgn(x4)*tpeak/100*abs(cs_cint*x4) : held4}
+ peak5={tpeak > 0 ? sgn(x5)*tpeak/100*abs(cs_cint*x5) : held5}
+ peak6={tpeak > 0 ? sgn(x6)*tpeak/100*abs(cs_cint*x6) : held6}
+ peak7={tpeak > 0 ? sgn(x7)*tpeak/100*abs(cs_cint*x7) : held7}
+ peak8={tpeak > 0 ? sgn(x8)*tpeak/100*abs(cs_cint*x8) : held8}
+ peak9={tpeak > 0 ? sgn(x9)*tpeak/100*abs(cs_cint*x9) : held9}
+ peak10={tpeak > 0 ? sgn(x10)*tpeak/100*abs(cs_cint*x10) : held10}

* DIFFERENTIAL OUTPUT
* Each step lands 3 ns after its t0, off by its deviation, which is held to t0 + 10 ns. The
* deviation then moves to its peak at t0 + 15 ns and is gone at t0 + 25 ns, or at t0 + 11 ns in the
* first period, whose p2 is short. With tpeak set, every step after the first is exact at t0 + 10 ns
* and then overshoots by tpeak percent at t0 + 15 ns.
vdiff diff vssa pwl(0 0 15.5n 0 15.6n {level1+held1} 22.5n {level1+held1} 23.5n {level1} 40.5n {level1}
+ 40.6n {level2+held2} 47.5n {level2+held2} 52.5n {level2+peak2} 62.5n {level2} 86.1n {level2}
+ 86.2n {level3+held3} 93.1n {level3+held3} 98.1n {level3+peak3} 108.1n {level3} 131.7n {level3}
+ 131.8n {level4+held4} 138.7n {level4+held4} 143.7n {level4+peak4} 153.7n {level4} 177.3n {level4}
+ 177.4n {level5+held5} 184.3n {level5+held5} 189.3n {level5+peak5} 199.3n {level5} 222.9n {level5}
+ 223n {level6+held6} 229.9n {level6+held6} 234.9n {level6+peak6} 244.9n {level6} 268.5n {level6}
+ 268.6n {level7+held7} 275.5n {level7+held7} 280.5n {level7+peak7} 290.5n {level7} 314.1n {level7}
+ 314.2n {level8+held8} 321.1n {level8+held8} 326.1n {level8+peak8} 336.1n {level8} 359.7n {level8}
+ 359.8n {level9+held9} 366.7n {level9+held9} 371.7n {level9+peak9} 381.7n {level9} 405.3n {level9}
+ 405.4n {level10+held10} 412.3n {level10+held10} 417.3n {level10+peak10} 427.3n {level10})
bp outp vssa v = {vcmo} + v(diff)/2
bn outn vssa v = {vcmo} - v(diff)/2

* LOAD AND SUPPLY
* The load follows the output from tload after each t0 to the middle of p2's fall, and sits at vcmo
* before.
bgate gate vssa v = (time > 12.5n + tload && time < 24.45n) ||
+ (time > 37.5n + tload && time < 70.05n) || (time > 83.1n + tload && time < 115.65n) ||
+ (time > 128.7n + tload && time < 161.25n) || (time > 174.3n + tload && time < 206.85n) ||
+ (time > 219.9n + tload && time < 252.45n) || (time > 265.5n + tload && time < 298.05n) ||
+ (time > 311.1n + tload && time < 343.65n) || (time > 356.7n + tload && time < 389.25n) ||
+ (time > 402.3n + tload && time < 434.85n) ? 1 : 0
blp loadp vssa v = {vcmo} + v(gate)*v(diff)/2
bln loadn vssa v = {vcmo} - v(gate)*v(diff)/2
bsupply vdda vssa i = time < 12.5n ? tcur1 : (time < 37.5n ? tcur2 : tcur3)
.ends sc_integrator
