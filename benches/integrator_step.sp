integrator step response at a 25 ns clock, steps of 0.5 and 0.25 V of both signs from held outputs of both signs
.param big=0.5 small=0.25
.param x1=big x2=big x3=-big x4=-big x5=big x6=big x7=-small x8=small x9=-big x10=-big
.param h2=0 h4=0
vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias {ibias}
vrefi vcmi 0 {vcmi}
vrefo vcmo 0 {vcmo}
vratio ratio 0 {cs_cint}           ; Cs/Cint as drawn, from motcap build
xdut inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb p1e p1eb vdda vssa sc_integrator

* CLOCK, ALL TIMES IN NS
* The first period is the regular one of the 25 ns clock: p1 from 0 to 11.9, p2pc from 12.5 (t0) to
* 14.4, p2 from 15.0 to 24.4 with p2sca until 16.6. p1e falls 0.6 ns ahead of p1, so that S3 opens
* first. Edges take 0.1 ns and every gap between phases is 0.5 ns. Every later period k, starting
* at Tk = 25 + 45.6 (k - 2), has the same edges up to p2's rise at Tk + 15.0, and then keeps p2 high
* for 30 ns, to Tk + 45.0, so that the value each step settles to is reached. r=25n repeats the
* second period to the end of the run.
* rst is high through the operating point and the first p1, and falls with it at 11.9.
.param hi={vdd}
vrst rst 0 pwl(0 {hi} 11.9n {hi} 12n 0)
vrstb rstb 0 pwl(0 0 11.9n 0 12n {hi})
vp1 p1 0 pwl(0 {hi} 11.9n {hi} 12n 0 25n 0 25.1n {hi} 36.9n {hi} 37n 0 70.6n 0) r=25n
vp1b p1b 0 pwl(0 0 11.9n 0 12n {hi} 25n {hi} 25.1n 0 36.9n 0 37n {hi} 70.6n {hi}) r=25n
vp1e p1e 0 pwl(0 {hi} 11.3n {hi} 11.4n 0 25n 0 25.1n {hi} 36.3n {hi} 36.4n 0 70.6n 0) r=25n
vp1eb p1eb 0 pwl(0 0 11.3n 0 11.4n {hi} 25n {hi} 25.1n 0 36.3n 0 36.4n {hi} 70.6n {hi}) r=25n
vp2 p2 0 pwl(0 0 15n 0 15.1n {hi} 24.4n {hi} 24.5n 0 25n 0 40n 0 40.1n {hi} 70n {hi} 70.1n 0 70.6n 0) r=25n
vp2b p2b 0 pwl(0 {hi} 15n {hi} 15.1n 0 24.4n 0 24.5n {hi} 25n {hi} 40n {hi} 40.1n 0 70n 0 70.1n {hi} 70.6n {hi}) r=25n
* p2sca and p2pc have their pulses of periods 2 and 4 scaled by h2 and h4, so that h2 = h4 = 0 holds both paths low
* in those steps. They have no repeat, because the runs are at most ten periods long.
vp2sca p2sca 0 pwl(0 0 15n 0 15.1n {hi} 16.6n {hi} 16.7n 0 40n 0 40.1n {hi*h2} 41.6n {hi*h2} 41.7n 0 85.6n 0 85.7n {hi}
+ 87.2n {hi} 87.3n 0 131.2n 0 131.3n {hi*h4} 132.8n {hi*h4} 132.9n 0 176.8n 0 176.9n {hi} 178.4n {hi}
+ 178.5n 0 222.4n 0 222.5n {hi} 224n {hi} 224.1n 0 268n 0 268.1n {hi} 269.6n {hi} 269.7n 0
+ 313.6n 0 313.7n {hi} 315.2n {hi} 315.3n 0 359.2n 0 359.3n {hi} 360.8n {hi} 360.9n 0 404.8n 0
+ 404.9n {hi} 406.4n {hi} 406.5n 0)
vp2scab p2scab 0 pwl(0 {hi} 15n {hi} 15.1n 0 16.6n 0 16.7n {hi} 40n {hi} 40.1n {hi-hi*h2} 41.6n {hi-hi*h2} 41.7n {hi}
+ 85.6n {hi} 85.7n 0 87.2n 0 87.3n {hi} 131.2n {hi} 131.3n {hi-hi*h4} 132.8n {hi-hi*h4} 132.9n {hi}
+ 176.8n {hi} 176.9n 0 178.4n 0 178.5n {hi} 222.4n {hi} 222.5n 0 224n 0 224.1n {hi} 268n {hi}
+ 268.1n 0 269.6n 0 269.7n {hi} 313.6n {hi} 313.7n 0 315.2n 0 315.3n {hi} 359.2n {hi} 359.3n 0
+ 360.8n 0 360.9n {hi} 404.8n {hi} 404.9n 0 406.4n 0 406.5n {hi})
vp2pc p2pc 0 pwl(0 0 12.5n 0 12.6n {hi} 14.4n {hi} 14.5n 0 37.5n 0 37.6n {hi*h2} 39.4n {hi*h2} 39.5n 0 83.1n 0
+ 83.2n {hi} 85n {hi} 85.1n 0 128.7n 0 128.8n {hi*h4} 130.6n {hi*h4} 130.7n 0 174.3n 0 174.4n {hi}
+ 176.2n {hi} 176.3n 0 219.9n 0 220n {hi} 221.8n {hi} 221.9n 0 265.5n 0 265.6n {hi} 267.4n {hi}
+ 267.5n 0 311.1n 0 311.2n {hi} 313n {hi} 313.1n 0 356.7n 0 356.8n {hi} 358.6n {hi} 358.7n 0
+ 402.3n 0 402.4n {hi} 404.2n {hi} 404.3n 0)
vp2pcb p2pcb 0 pwl(0 {hi} 12.5n {hi} 12.6n 0 14.4n 0 14.5n {hi} 37.5n {hi} 37.6n {hi-hi*h2} 39.4n {hi-hi*h2} 39.5n {hi}
+ 83.1n {hi} 83.2n 0 85n 0 85.1n {hi} 128.7n {hi} 128.8n {hi-hi*h4} 130.6n {hi-hi*h4} 130.7n {hi}
+ 174.3n {hi} 174.4n 0 176.2n 0 176.3n {hi} 219.9n {hi} 220n 0 221.8n 0 221.9n {hi} 265.5n {hi}
+ 265.6n 0 267.4n 0 267.5n {hi} 311.1n {hi} 311.2n 0 313n 0 313.1n {hi} 356.7n {hi} 356.8n 0
+ 358.6n 0 358.7n {hi} 402.3n {hi} 402.4n 0 404.2n 0 404.3n {hi})
* The corners of vmark put a time point every 1 ns from each rise of p2 to t0 + 10 ns, where the
* error is first read, so that the steps that grow to 5 ns elsewhere stay short there.
vmark mark 0 pwl(0 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 22.5n 1 25n 1 40n 0 41n 1 42n 0 43n 1
+ 44n 0 45n 1 46n 0 47n 1 47.5n 0 70.6n 1) r=25n

* INPUT
* Period k samples xk differential about vcmo, as from a previous stage. A change arrives 1 ns into
* the period's p1, after Cs has taken the held input, so that the charge drawn after it gives the
* input capacitance. The runs set x1 to x10 (RUNS below).
.param c={vcmo}
vinp inp 0 pwl(0 {c+x1/2} 26n {c+x1/2} 26.1n {c+x2/2} 71.6n {c+x2/2} 71.7n {c+x3/2} 117.2n {c+x3/2}
+ 117.3n {c+x4/2} 162.8n {c+x4/2} 162.9n {c+x5/2} 208.4n {c+x5/2} 208.5n {c+x6/2} 254n {c+x6/2}
+ 254.1n {c+x7/2} 299.6n {c+x7/2} 299.7n {c+x8/2} 345.2n {c+x8/2} 345.3n {c+x9/2} 390.8n {c+x9/2}
+ 390.9n {c+x10/2})
vinn inn 0 pwl(0 {c-x1/2} 26n {c-x1/2} 26.1n {c-x2/2} 71.6n {c-x2/2} 71.7n {c-x3/2} 117.2n {c-x3/2}
+ 117.3n {c-x4/2} 162.8n {c-x4/2} 162.9n {c-x5/2} 208.4n {c-x5/2} 208.5n {c-x6/2} 254n {c-x6/2}
+ 254.1n {c-x7/2} 299.6n {c-x7/2} 299.7n {c-x8/2} 345.2n {c-x8/2} 345.3n {c-x9/2} 390.8n {c-x9/2}
+ 390.9n {c-x10/2})

* NEXT STAGE
* 600 fF on each load, reset to vcmo in p1 as the next stage's sampling capacitor would be.
cloadp loadp 0 600f
cloadn loadn 0 600f
sresetp loadp vcmo p1 0 reset
sresetn loadn vcmo p1 0 reset
.model reset sw vt=0.9 vh=0.1 ron=10 roff=1e12

* ACCURACY
* reltol 2e-4, with steps that may grow to 5 ns where nothing moves and a time point every 1 ns
* from each rise of p2 to t0 + 10 ns (vmark); doc/sc_integrator.md compares other settings.
.options reltol=2e-4

.control
set wr_singlescale
set wr_vecnames

* RUNS
* Outputs are differential, in units of the 0.5 V step's output step, 0.25 V at Cs/Cint = 0.5.
*   run 1: + + - - + + -h +h - -   outputs 1 2 1 0 1 2 1.5 2 1 0, paths off in periods 2 and 4
*   run 2: - - +h -h +             outputs -1 -2 -1.5 -2 -1, paths on
* h is a 0.25 V step. Each kind of step is measured from held outputs of both signs, at both sizes.
* Periods 2 and 4 of run 1 are the steps with the paths off; periods 6 and 10 are the same steps
* with the paths on, so assist_ratio pairs 2 with 6 and 4 with 10. The steps after rst and after a
* step with the paths off count for gain and window only. kinds: 1 first after rst, 2 paths off,
* 3 after a step with the paths off, 4 measured in full. sizes: 1 for 0.5 V, 2 for 0.25 V.
compose kinds1 values 1 2 3 2 3 4 4 4 4 4
compose sizes1 values 1 1 1 1 1 1 2 2 1 1
compose kinds2 values 1 4 4 4 4
compose sizes2 values 1 1 2 2 1
* vector(n) counts 0 to n - 1, so the worsts start from zero times it.
let settling = 0*vector(2)
let offs = 0*vector(2)
let ons = 0*vector(2)
let gains = 0
let windows = 0
let loads = 0*vector(4)
let supply_ua = 0
let failures = 0
let ends = 0*vector(2)
let firsts = 0*vector(2)
let counted = 0
foreach run 1 2
  if $run = 1
    alterparam h2 = 0
    alterparam h4 = 0
    alterparam x1 = 0.5
    alterparam x2 = 0.5
    alterparam x3 = -0.5
    alterparam x4 = -0.5
    alterparam x5 = 0.5
    alterparam x6 = 0.5
    alterparam x7 = -0.25
    alterparam x8 = 0.25
    alterparam x9 = -0.5
    alterparam x10 = -0.5
    let kinds = kinds1
    let sizes = sizes1
    let periods = 10
  else
    alterparam h2 = 1
    alterparam h4 = 1
    alterparam x1 = -0.5
    alterparam x2 = -0.5
    alterparam x3 = 0.25
    alterparam x4 = -0.25
    alterparam x5 = 0.5
    alterparam x6 = 0.5
    alterparam x7 = 0.5
    alterparam x8 = 0.5
    alterparam x9 = 0.5
    alterparam x10 = 0.5
    let kinds = kinds2
    let sizes = sizes2
    let periods = 5
  end
  reset
  let stop = (25 + 45.6*(periods - 1))*1e-9
  tran 100p $&stop 0 5n
  let out_diff = v(outp) - v(outn)
  let load_diff = v(loadp) - v(loadn)
  let out_cm = abs((v(outp) + v(outn))/2 - v(vcmo))
  let in_diff = v(inp) - v(inn)

  * The outputs of each run go to step_run1 and step_run2 in the run's folder, for the datasheet.
  wrdata step_run$run out_diff load_diff

  * A measure that fails leaves its vector as preset here, and the run then prints no figure.
  let held = 1e9
  let drawn_ratio = 1e9
  meas tran held find out_diff at=11.85n
  meas tran drawn_ratio find v(ratio) at=11.85n
  let number = 1
  while number le periods
    let begin = 0
    let length = 25
    if number gt 1
      let begin = (25 + 45.6*(number - 2))*1e-9
      let length = 45.6
    end
    let zero = begin + 12.5n
    let late = zero + 10n
    let fall = begin + length*1e-9 - 0.65n
    let sampled_at = begin + 11.85n
    let out_final = 1e9
    let out_start = 1e9
    let load_final = 1e9
    let sampled = 1e9
    let out_worst = -1
    let load_worst = -1
    let cm_worst = -1
    meas tran out_final find out_diff at=$&fall
    meas tran out_start find out_diff at=$&zero
    meas tran load_final find load_diff at=$&fall
    meas tran sampled find in_diff at=$&sampled_at
    if (abs(out_final) gt 10) or (abs(out_start) gt 10) or (abs(load_final) gt 10) or (abs(sampled) gt 10)
      let failures = failures + 1
      let out_final = 0
      let out_start = 1
    end

    * The load is reset to vcmo before t0, so after a step back to the centre its own change is
    * zero. Both errors are therefore taken over the output's step.
    let scale = abs(out_final - out_start)
    let out_error = abs(out_diff - out_final)/scale
    let load_error = abs(load_diff - load_final)/scale
    meas tran out_worst max out_error from=$&late to=$&fall
    meas tran load_worst max load_error from=$&late to=$&fall
    meas tran cm_worst max out_cm from=$&late to=$&fall

    * max from=late may start at the time point after late, so the value at late itself is read too.
    let out_late = -1
    let load_late = -1
    let cm_late = -1
    meas tran out_late find out_error at=$&late
    meas tran load_late find load_error at=$&late
    meas tran cm_late find out_cm at=$&late
    if (out_worst lt 0) or (load_worst lt 0) or (cm_worst lt 0) or (out_late lt 0) or (load_late lt 0) or (cm_late lt 0)
      let failures = failures + 1
    end
    if out_late gt out_worst
      let out_worst = out_late
    end
    if load_late gt load_worst
      let load_worst = load_late
    end
    if cm_late gt cm_worst
      let cm_worst = cm_late
    end
    let error_pct = 100*out_worst
    if load_worst gt out_worst
      let error_pct = 100*load_worst
    end
    let gain_pct = 100*((out_final - held)/(sampled*drawn_ratio) - 1)
    let cm_mv = 1000*cm_worst
    let kind = kinds[number - 1]
    let size = sizes[number - 1]
    echo "step run=$run period=$&number kind=$&kind size=$&size error_pct=$&error_pct gain_pct=$&gain_pct cm_mv=$&cm_mv"

    if kind = 4
      if error_pct gt settling[size - 1]
        let settling[size - 1] = error_pct
      end
    end
    if kind ne 2
      if abs(gain_pct) gt gains
        let gains = abs(gain_pct)
      end
      if cm_mv gt windows
        let windows = cm_mv
      end
      let counted = counted + 1
    end
    if ($run = 1) and (number = 2)
      let offs[0] = error_pct
    end
    if ($run = 1) and (number = 4)
      let offs[1] = error_pct
    end
    if ($run = 1) and (number = 6)
      let ons[0] = error_pct
    end
    if ($run = 1) and (number = 10)
      let ons[1] = error_pct
    end
    if number = 1
      let firsts[$run - 1] = gain_pct
    end
    let held = out_final
    let number = number + 1
  end
  if (abs(held) gt 10) or (abs(drawn_ratio) gt 10)
    let failures = failures + 1
  end
  let ends[$run - 1] = held

  * CURRENT AND INPUT CAPACITANCE
  * current_ua is the mean over the regular first period, from its t0 to the next. The inputs
  * change by a 0.5 V step on each side 1 ns into the p1 of periods 3 (inp falls) and 5 (inp rises)
  * of run 1, which end at 82.6 and 173.8 ns.
  if $run = 1
    let supply = 1e9
    meas tran supply avg i(vdd) from=12.5n to=37.5n
    let supply_ua = -supply*1e6
    if abs(supply) gt 10
      let failures = failures + 1
    end
    let slot = 0
    foreach edge 71.6 162.8
      let from = $edge*1e-9
      let to = from + 11n
      let before_at = from - 0.05n
      let after_at = to - 0.05n
      let charge_p = 1e9
      let charge_n = 1e9
      let before_p = 1e9
      let after_p = 1e9
      let before_n = 1e9
      let after_n = 1e9
      meas tran charge_p integ i(vinp) from=$&from to=$&to
      meas tran charge_n integ i(vinn) from=$&from to=$&to
      meas tran before_p find v(inp) at=$&before_at
      meas tran after_p find v(inp) at=$&after_at
      meas tran before_n find v(inn) at=$&before_at
      meas tran after_n find v(inn) at=$&after_at
      if (abs(charge_p) gt 1) or (abs(charge_n) gt 1) or (abs(after_p - before_p) lt 0.1) or (abs(after_n - before_n) lt 0.1)
        let failures = failures + 1
        let after_p = before_p + 1
        let after_n = before_n + 1
      end
      let load_p = -charge_p/(after_p - before_p)*1e15
      let load_n = -charge_n/(after_n - before_n)*1e15
      echo "input edge=$edge inp_ff=$&load_p inn_ff=$&load_n"
      let loads[slot] = load_p
      let loads[slot + 1] = load_n
      let slot = slot + 2
    end
  end
end

* RESULTS
if (failures gt 0) or (counted ne 13)
  echo "integrator_step: error: a measure failed, so no figure is printed"
  quit
end
let ratios = offs/ons
let settling_error_pct = vecmax(settling)
let settling_error_large_pct = settling[0]
let settling_error_small_pct = settling[1]
let settling_error_off_pct = vecmax(offs)
let assist_ratio = vecmin(ratios)
let gain_error_pct = gains
let window_cm_error_mv = windows
let input_capacitance_ff = vecmax(loads)
let current_ua = supply_ua
let offset_per_step_mv = 1000*ends[0]/10
let first_shift_mv = 1000*(firsts[0] - firsts[1])/200*0.5*drawn_ratio
echo "settling_error_pct = $&settling_error_pct"
echo "settling_error_large_pct = $&settling_error_large_pct"
echo "settling_error_small_pct = $&settling_error_small_pct"
echo "settling_error_off_pct = $&settling_error_off_pct"
echo "assist_ratio = $&assist_ratio"
echo "gain_error_pct = $&gain_error_pct"
echo "window_cm_error_mv = $&window_cm_error_mv"
echo "input_capacitance_ff = $&input_capacitance_ff"
echo "current_ua = $&current_ua"
echo "offset_per_step_mv = $&offset_per_step_mv"
echo "first_shift_mv = $&first_shift_mv"
.endc
.end
