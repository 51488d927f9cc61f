integrator step response with and without the assist paths, 0.5 V differential steps after a first step
.param sign=1 assist=1 step=0.5
vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias {ibias}
vrefi vcmi 0 {vcmi}
vrefo vcmo 0 {vcmo}
xdut inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb vdda vssa sc_integrator

* CLOCK, ALL TIMES IN NS
* Edges take 0.1 ns and every gap between phases is 0.5 ns, counted from the end of one edge to the
* start of the next.
*   rst     high through the operating point and the first p1, falls 19.0
*   p1      high 0 to 19.0, 39.6 to 59.0
*   p2pc    19.6 to 21.5, then 59.6 to 61.5 (t0 of the measured step)
*   p2      22.1 to 39.0, then 62.1 to 163.1
*   p2sca   22.1 to 23.2, then 62.1 to 63.2
* The measured p2pc and p2sca pulses are scaled by assist, so assist=0 holds both paths low.
.param hi={vdd}
.param hm={vdd*assist}
vrst rst 0 pwl(0 {hi} 19n {hi} 19.1n 0)
vrstb rstb 0 pwl(0 0 19n 0 19.1n {hi})
vp1 p1 0 pwl(0 {hi} 19n {hi} 19.1n 0 39.6n 0 39.7n {hi} 59n {hi} 59.1n 0)
vp1b p1b 0 pwl(0 0 19n 0 19.1n {hi} 39.6n {hi} 39.7n 0 59n 0 59.1n {hi})
vp2pc p2pc 0 pwl(0 0 19.6n 0 19.7n {hi} 21.5n {hi} 21.6n 0 59.6n 0 59.7n {hm} 61.5n {hm} 61.6n 0)
vp2pcb p2pcb 0 pwl(0 {hi} 19.6n {hi} 19.7n 0 21.5n 0 21.6n {hi} 59.6n {hi} 59.7n {hi-hm} 61.5n {hi-hm} 61.6n {hi})
vp2 p2 0 pwl(0 0 22.1n 0 22.2n {hi} 39n {hi} 39.1n 0 62.1n 0 62.2n {hi} 163.1n {hi} 163.2n 0)
vp2b p2b 0 pwl(0 {hi} 22.1n {hi} 22.2n 0 39n 0 39.1n {hi} 62.1n {hi} 62.2n 0 163.1n 0 163.2n {hi})
vp2sca p2sca 0 pwl(0 0 22.1n 0 22.2n {hi} 23.2n {hi} 23.3n 0 62.1n 0 62.2n {hm} 63.2n {hm} 63.3n 0)
vp2scab p2scab 0 pwl(0 {hi} 22.1n {hi} 22.2n 0 23.2n 0 23.3n {hi} 62.1n {hi} 62.2n {hi-hm} 63.2n {hi-hm} 63.3n {hi})
vt0 t0 0 59.6
* The corner of vmark puts a time point at t0 + 10 ns, where the error is first read.
vmark mark 0 pwl(0 0 69.6n 0 69.7n 1)

* INPUT
* The first step (+0.5 V) is sampled under reset and integrated in the first p2. The measured step,
* of the same sign or the opposite, arrives early in the second p1. Common mode at vcmo, as from a
* previous stage.
vinp inp 0 pwl(0 {vcmo+step/2} 40n {vcmo+step/2} 40.1n {vcmo+sign*step/2})
vinn inn 0 pwl(0 {vcmo-step/2} 40n {vcmo-step/2} 40.1n {vcmo-sign*step/2})

* NEXT STAGE
* 600 fF on each load, reset to vcmo in p1 as the next stage's sampling capacitor would be.
cloadp loadp 0 600f
cloadn loadn 0 600f
sresetp loadp vcmo p1 0 reset
sresetn loadn vcmo p1 0 reset
.model reset sw vt=0.9 vh=0.1 ron=10 roff=1e12

* ACCURACY
* Steps of 0.1 ns, growing to 0.5 ns where nothing moves, with reltol 1e-4 and a time point at
* t0 + 10 ns. Against 20 ps steps, the error at t0 + 10 ns moved by less than 0.03 points on the
* extracted integrator at tt and 27 C, and a run took a fifth of the time (doc/sc_integrator.md).
.options reltol=1e-4

.control
set errors = ( )
set currents = ( )
foreach assisted 1 0
  foreach polarity 1 -1
    alterparam assist = $assisted
    alterparam sign = $polarity
    reset
    tran 100p 163.1n 0 500p
    let start = v(t0)[0]*1e-9
    let late = start + 10n
    let period_start = start - 40n
    let out_diff = v(outp) - v(outn)
    let load_diff = v(loadp) - v(loadn)
    meas tran out_final find out_diff at=163.05n
    meas tran out_start find out_diff at=$&start
    meas tran load_final find load_diff at=163.05n

    * The load is reset to vcmo before t0, so after an opposite step its own change can be zero.
    * Both errors are therefore taken against the output's step.
    let scale = abs(out_final - out_start)
    let out_error = abs(out_diff - out_final)/scale
    let load_error = abs(load_diff - load_final)/scale
    meas tran out_worst max out_error from=$&late to=163.05n
    meas tran load_worst max load_error from=$&late to=163.05n
    meas tran supply avg i(vdd) from=$&period_start to=$&start
    let worst = 100*out_worst
    if load_worst gt out_worst
      let worst = 100*load_worst
    end
    let current = -supply*1e6
    echo "step assist=$assisted sign=$polarity out_pct=$&out_worst load_pct=$&load_worst current_ua=$&current"
    set errors = ( $errors $&worst )
    set currents = ( $currents $&current )
  end
end

* RESULTS
* Runs in order: on +, on -, off +, off -. The assist ratio is the lower of the two signs' ratios.
let on_plus = $errors[1]
let on_minus = $errors[2]
let off_plus = $errors[3]
let off_minus = $errors[4]
let settling_error_pct = on_plus
if on_minus gt on_plus
  let settling_error_pct = on_minus
end
let settling_error_off_pct = off_plus
if off_minus gt off_plus
  let settling_error_off_pct = off_minus
end
let assist_ratio = off_plus/on_plus
if off_minus/on_minus lt assist_ratio
  let assist_ratio = off_minus/on_minus
end
let current_ua = $currents[1]
echo "settling_error_pct = $&settling_error_pct"
echo "settling_error_off_pct = $&settling_error_off_pct"
echo "assist_ratio = $&assist_ratio"
echo "current_ua = $&current_ua"
.endc
.end
