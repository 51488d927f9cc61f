integrator summing-node common mode over sixteen clock periods of a full-scale input pattern
.param step=0.5
vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias {ibias}
vrefi vcmi 0 {vcmi}
vrefo vcmo 0 {vcmo}
xdut inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb p1e p1eb vdda vssa sc_integrator

* CLOCK, ALL TIMES IN NS
* Sixteen regular periods, period k starting at T = 25 (k - 1): p1 rising at T, falling at T + 11.9,
* p2pc from T + 12.5 to T + 14.4, p2 from T + 15.0 to T + 24.4 with p2sca until T + 16.6. Edges take
* 0.1 ns and every gap between phases is 0.5 ns. p1e rises with p1 and falls at T + 11.3, 0.6 ns
* ahead of it. The first p1 is high from the operating point, and
* rst with it, both falling at 11.9. The sixteenth p2 falls at 399.4.
.param hi={vdd}
vrst rst 0 pwl(0 {hi} 11.9n {hi} 12n 0)
vrstb rstb 0 pwl(0 0 11.9n 0 12n {hi})
vp1 p1 0 pulse({hi} 0 11.9n 0.1n 0.1n 13n 25n)
vp1b p1b 0 pulse(0 {hi} 11.9n 0.1n 0.1n 13n 25n)
vp1e p1e 0 pulse({hi} 0 11.3n 0.1n 0.1n 13.6n 25n)
vp1eb p1eb 0 pulse(0 {hi} 11.3n 0.1n 0.1n 13.6n 25n)
vp2pc p2pc 0 pulse(0 {hi} 12.5n 0.1n 0.1n 1.8n 25n)
vp2pcb p2pcb 0 pulse({hi} 0 12.5n 0.1n 0.1n 1.8n 25n)
vp2 p2 0 pulse(0 {hi} 15n 0.1n 0.1n 9.3n 25n)
vp2b p2b 0 pulse({hi} 0 15n 0.1n 0.1n 9.3n 25n)
vp2sca p2sca 0 pulse(0 {hi} 15n 0.1n 0.1n 1.5n 25n)
vp2scab p2scab 0 pulse({hi} 0 15n 0.1n 0.1n 1.5n 25n)

* INPUT
* The periods sample +, +, -, -, -, -, +, + twice, so that the output walks from 0 to +0.5 V, back
* through 0 to -0.5 V and back to 0, twice. The pattern +, +, -, - alone would keep it between 0 and
* +0.5 V. Each change arrives 1 ns into its p1 (51, 151, 251 and 351 ns).
vinp inp 0 pwl(0 {vcmo+step/2} 51n {vcmo+step/2} 51.1n {vcmo-step/2} 151n {vcmo-step/2} 151.1n {vcmo+step/2}
+ 251n {vcmo+step/2} 251.1n {vcmo-step/2} 351n {vcmo-step/2} 351.1n {vcmo+step/2})
vinn inn 0 pwl(0 {vcmo-step/2} 51n {vcmo-step/2} 51.1n {vcmo+step/2} 151n {vcmo+step/2} 151.1n {vcmo-step/2}
+ 251n {vcmo-step/2} 251.1n {vcmo+step/2} 351n {vcmo+step/2} 351.1n {vcmo-step/2})

* NEXT STAGE
cloadp loadp 0 600f
cloadn loadn 0 600f
sresetp loadp vcmo p1 0 reset
sresetn loadn vcmo p1 0 reset
.model reset sw vt=0.9 vh=0.1 ron=10 roff=1e12

* ACCURACY
* The default reltol of 1e-3, with steps of 0.1 ns growing to 2 ns. Against reltol 1e-4 the drift
* at ss and 125 C moved by 0.08 mV or less and a run took two thirds of the time, and against steps
* held to 0.5 ns it moved by 0.07 mV at ff and -40 C in a tenth less time (doc/sc_integrator.md).

* The first reading is taken at the end of the first p1, while rst still holds the summing nodes
* at vcmi, so that the reset switch's kick at its release is not read as drift.
.control
tran 100p 399.5n 0 2n
let sum_cm = (v(xdut.sump) + v(xdut.sumn))/2
let out_cm = (v(outp) + v(outn))/2 - v(vcmo)
let out_diff = v(outp) - v(outn)
let sum_start = 1e9
let sum_end = 1e9
let out_start = 1e9
let out_end = 1e9
let diff_end = 1e9
meas tran sum_start find sum_cm at=11.85n
meas tran sum_end find sum_cm at=399.35n
meas tran out_start find out_cm at=11.85n
meas tran out_end find out_cm at=399.35n
meas tran diff_end find out_diff at=399.35n
if (abs(sum_start) gt 10) or (abs(sum_end) gt 10) or (abs(out_start) gt 10) or (abs(out_end) gt 10) or (abs(diff_end) gt 10)
  echo "integrator_run: error: a measure failed, so no figure is printed"
  quit
end
let summing_change_mv = 1000*(sum_end - sum_start)
let summing_drift_mv = abs(summing_change_mv)
let summing_start_v = sum_start
let output_cm_start_mv = 1000*out_start
let output_cm_end_mv = 1000*out_end
let output_end_v = diff_end
echo "summing_drift_mv = $&summing_drift_mv"
echo "summing_change_mv = $&summing_change_mv"
echo "summing_start_v = $&summing_start_v"
echo "output_cm_start_mv = $&output_cm_start_mv"
echo "output_cm_end_mv = $&output_cm_end_mv"
echo "output_end_v = $&output_end_v"
.endc
.end
