integrator step response at a 25 ns clock, steps of both signs from held outputs of both signs
.param first=1 assist=1 step=0.5
vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias {ibias}
vrefi vcmi 0 {vcmi}
vrefo vcmo 0 {vcmo}
vratio ratio 0 {cs_cint}           ; Cs/Cint as drawn, from motcap build
xdut inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb p1e p1eb vdda vssa sc_integrator

* CLOCK, ALL TIMES IN NS
* Four steps, each sampled in its p1 and integrated in the following p2. A regular period T of 25 ns
* has p1 rising at T, falling at T + 11.9, p2pc from T + 12.5 (t0) to T + 14.4, p2 rising at T + 15.0
* with p2sca until T + 16.6, and p2 falling at T + 24.4. Edges take 0.1 ns and every gap between
* phases is 0.5 ns, counted from the end of one edge to the start of the next. The first step is
* regular. Steps 2 to 4 are measured: their p2 stays high for 100 ns, so they take 115.6 ns, and each
* has the regular period's edges in the 25 ns before its t0.
*   step    start   p1 falls   p2pc (t0)        p2               p2sca
*   1       0       11.9       12.5 to 14.4     15.0 to 24.4     15.0 to 16.6
*   2       25.0    36.9       37.5 to 39.4     40.0 to 140.0    40.0 to 41.6
*   3       140.6   152.5      153.1 to 155.0   155.6 to 255.6   155.6 to 157.2
*   4       256.2   268.1      268.7 to 270.6   271.2 to 371.2   271.2 to 272.8
* p1e rises with p1 and falls 0.6 ns ahead of it, at T + 11.3, so that S3 opens first.
* rst is high through the operating point and the first p1, and falls with it at 11.9. The p2pc and
* p2sca pulses of steps 2 and 4 are scaled by assist, so assist=0 holds both paths low in them.
.param hi={vdd}
.param hm={vdd*assist}
vrst rst 0 pwl(0 {hi} 11.9n {hi} 12n 0)
vrstb rstb 0 pwl(0 0 11.9n 0 12n {hi})
vp1 p1 0 pwl(0 {hi} 11.9n {hi} 12n 0 25n 0 25.1n {hi} 36.9n {hi} 37n 0 140.6n 0 140.7n {hi} 152.5n {hi}
+ 152.6n 0 256.2n 0 256.3n {hi} 268.1n {hi} 268.2n 0)
vp1b p1b 0 pwl(0 0 11.9n 0 12n {hi} 25n {hi} 25.1n 0 36.9n 0 37n {hi} 140.6n {hi} 140.7n 0 152.5n 0
+ 152.6n {hi} 256.2n {hi} 256.3n 0 268.1n 0 268.2n {hi})
vp2pc p2pc 0 pwl(0 0 12.5n 0 12.6n {hi} 14.4n {hi} 14.5n 0 37.5n 0 37.6n {hm} 39.4n {hm} 39.5n 0
+ 153.1n 0 153.2n {hi} 155n {hi} 155.1n 0 268.7n 0 268.8n {hm} 270.6n {hm} 270.7n 0)
vp2pcb p2pcb 0 pwl(0 {hi} 12.5n {hi} 12.6n 0 14.4n 0 14.5n {hi} 37.5n {hi} 37.6n {hi-hm} 39.4n {hi-hm}
+ 39.5n {hi} 153.1n {hi} 153.2n 0 155n 0 155.1n {hi} 268.7n {hi} 268.8n {hi-hm}
+ 270.6n {hi-hm} 270.7n {hi})
vp2 p2 0 pwl(0 0 15n 0 15.1n {hi} 24.4n {hi} 24.5n 0 40n 0 40.1n {hi} 140n {hi} 140.1n 0 155.6n 0
+ 155.7n {hi} 255.6n {hi} 255.7n 0 271.2n 0 271.3n {hi} 371.2n {hi} 371.3n 0)
vp2b p2b 0 pwl(0 {hi} 15n {hi} 15.1n 0 24.4n 0 24.5n {hi} 40n {hi} 40.1n 0 140n 0 140.1n {hi} 155.6n {hi}
+ 155.7n 0 255.6n 0 255.7n {hi} 271.2n {hi} 271.3n 0 371.2n 0 371.3n {hi})
vp2sca p2sca 0 pwl(0 0 15n 0 15.1n {hi} 16.6n {hi} 16.7n 0 40n 0 40.1n {hm} 41.6n {hm} 41.7n 0
+ 155.6n 0 155.7n {hi} 157.2n {hi} 157.3n 0 271.2n 0 271.3n {hm} 272.8n {hm} 272.9n 0)
vp2scab p2scab 0 pwl(0 {hi} 15n {hi} 15.1n 0 16.6n 0 16.7n {hi} 40n {hi} 40.1n {hi-hm} 41.6n {hi-hm}
+ 41.7n {hi} 155.6n {hi} 155.7n 0 157.2n 0 157.3n {hi} 271.2n {hi} 271.3n {hi-hm}
+ 272.8n {hi-hm} 272.9n {hi})
vp1e p1e 0 pwl(0 {hi} 11.3n {hi} 11.4n 0 25n 0 25.1n {hi} 36.3n {hi} 36.4n 0 140.6n 0 140.7n {hi} 151.9n {hi}
+ 152n 0 256.2n 0 256.3n {hi} 267.5n {hi} 267.6n 0)
vp1eb p1eb 0 pwl(0 0 11.3n 0 11.4n {hi} 25n {hi} 25.1n 0 36.3n 0 36.4n {hi} 140.6n {hi} 140.7n 0 151.9n 0
+ 152n {hi} 256.2n {hi} 256.3n 0 267.5n 0 267.6n {hi})
* The corners of vmark put a time point every 1 ns from each rise of p2 to t0 + 10 ns, where the
* error is first read, so that the steps that grow to 5 ns elsewhere stay short there.
vmark mark 0 pwl(0 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1 22n 0 22.5n 1 40n 0 41n 1 42n 0 43n 1
+ 44n 0 45n 1 46n 0 47n 1 47.5n 0 155.6n 1 156.6n 0 157.6n 1 158.6n 0 159.6n 1 160.6n 0 161.6n 1
+ 162.6n 0 163.1n 1 271.2n 0 272.2n 1 273.2n 0 274.2n 1 275.2n 0 276.2n 1 277.2n 0 278.2n 1 278.7n
+ 0)

* INPUT
* Steps 1 and 2 sample first*step, steps 3 and 4 the opposite, so the runs with first = 1 and -1
* hold +, +, -, - and -, -, +, +. The one change arrives 1 ns into the third p1, after Cs has
* taken the held input, so that the charge drawn after it gives the input capacitance. Common
* mode at vcmo, as from a previous stage.
vinp inp 0 pwl(0 {vcmo+first*step/2} 141.6n {vcmo+first*step/2} 141.7n {vcmo-first*step/2})
vinn inn 0 pwl(0 {vcmo-first*step/2} 141.6n {vcmo-first*step/2} 141.7n {vcmo+first*step/2})

* NEXT STAGE
* 600 fF on each load, reset to vcmo in p1 as the next stage's sampling capacitor would be.
cloadp loadp 0 600f
cloadn loadn 0 600f
sresetp loadp vcmo p1 0 reset
sresetn loadn vcmo p1 0 reset
.model reset sw vt=0.9 vh=0.1 ron=10 roff=1e12

* ACCURACY
* reltol 1e-4, with steps that may grow to 5 ns where nothing moves and a time point every 1 ns
* from each rise of p2 to t0 + 10 ns (vmark). Against steps held to 0.5 ns without those points, the
* worst error at ss and 125 C moved from 5.295 to 5.299 % with a third fewer time points
* (doc/sc_integrator.md).
.options reltol=1e-4

.control
* RUNS
* Run 1 holds +, +, -, - and run 2 -, -, +, +, with the assist paths on. Run 3 repeats run 1 with
* both paths held low in steps 2 and 4, both from the held +0.25 V, one of each sign. Step 3 of
* run 3 keeps the paths on, so that step 4 starts as in run 1.
compose begins values 0 25 140.6 256.2
compose lengths values 25 115.6 115.6 115.6
let settling = vector(8)
let gains = vector(10)
let windows = vector(10)
let loads = vector(4)
let supplies = vector(2)
let failures = vector(2)
foreach run 1 2 3
  alterparam assist = 1
  alterparam first = 1
  if $run = 2
    alterparam first = -1
  end
  if $run = 3
    alterparam assist = 0
  end
  reset
  tran 100p 371.3n 0 5n
  let out_diff = v(outp) - v(outn)
  let load_diff = v(loadp) - v(loadn)
  let out_cm = abs((v(outp) + v(outn))/2 - v(vcmo))
  let in_diff = v(inp) - v(inn)

  * A measure that fails leaves its vector as preset here, and the run then prints no figure.
  let held = 1e9
  let drawn_ratio = 1e9
  meas tran held find out_diff at=11.85n
  meas tran drawn_ratio find v(ratio) at=11.85n
  let number = 1
  while number le 4
    let begin = begins[number - 1]*1e-9
    let zero = begin + 12.5n
    let late = zero + 10n
    let fall = begin + lengths[number - 1]*1e-9 - 0.65n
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
      let failures[0] = failures[0] + 1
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
    if (out_worst lt 0) or (load_worst lt 0) or (cm_worst lt 0)
      let failures[0] = failures[0] + 1
    end
    let error_pct = 100*out_worst
    if load_worst gt out_worst
      let error_pct = 100*load_worst
    end
    let gain_pct = 100*((out_final - held)/(sampled*drawn_ratio) - 1)
    let cm_mv = 1000*cm_worst
    echo "step run=$run number=$&number out_pct=$&out_worst load_pct=$&load_worst error_pct=$&error_pct gain_pct=$&gain_pct cm_mv=$&cm_mv"

    * settling holds steps 2 to 4 of runs 1 and 2, then steps 2 and 4 of run 3. gains and windows
    * hold every step with the paths on: runs 1 and 2, then steps 1 and 3 of run 3.
    if (number gt 1) and ($run lt 3)
      let settling[3*($run - 1) + number - 2] = error_pct
    end
    if ($run = 3) and (number = 2)
      let settling[6] = error_pct
    end
    if ($run = 3) and (number = 4)
      let settling[7] = error_pct
    end
    let slot = -1
    if $run lt 3
      let slot = 4*($run - 1) + number - 1
    end
    if ($run = 3) and ((number = 1) or (number = 3))
      let slot = 8 + (number - 1)/2
    end
    if slot ge 0
      let gains[slot] = gain_pct
      let windows[slot] = cm_mv
    end
    let held = out_final
    let number = number + 1
  end
  if (abs(held) gt 10) or (abs(drawn_ratio) gt 10)
    let failures[0] = failures[0] + 1
  end

  * CURRENT AND INPUT CAPACITANCE
  * current_ua is the mean over the regular period before the first measured t0. The input's one
  * change is at 141.6 ns in the third p1, which ends at 152.6 ns.
  if $run = 1
    let supply = 1e9
    meas tran supply avg i(vdd) from=12.5n to=37.5n
    let supplies[0] = -supply*1e6
    if abs(supply) gt 10
      let failures[0] = failures[0] + 1
    end
  end
  if $run lt 3
    let charge_p = 1e9
    let charge_n = 1e9
    meas tran charge_p integ i(vinp) from=141.6n to=152.6n
    meas tran charge_n integ i(vinn) from=141.6n to=152.6n
    meas tran before_p find v(inp) at=141.55n
    meas tran after_p find v(inp) at=152.55n
    meas tran before_n find v(inn) at=141.55n
    meas tran after_n find v(inn) at=152.55n
    if (abs(charge_p) gt 1) or (abs(charge_n) gt 1)
      let failures[0] = failures[0] + 1
    end
    let load_p = -charge_p/(after_p - before_p)*1e15
    let load_n = -charge_n/(after_n - before_n)*1e15
    echo "input run=$run inp_ff=$&load_p inn_ff=$&load_n"
    let loads[2*($run - 1)] = load_p
    let loads[2*($run - 1) + 1] = load_n
  end
end

* RESULTS
* Each step of run 3 is paired with the same step of run 1.
if failures[0] gt 0
  echo "integrator_step: error: a measure failed, so no figure is printed"
  quit
end
let on_steps = settling[0,5]
let off_steps = settling[6,7]
let on_paired = vector(2)
let on_paired[0] = settling[0]
let on_paired[1] = settling[2]
let ratios = off_steps/on_paired
let settling_error_pct = vecmax(on_steps)
let settling_error_off_pct = vecmax(off_steps)
let assist_ratio = vecmin(ratios)
let gain_error_pct = vecmax(abs(gains))
let window_cm_error_mv = vecmax(windows)
let input_capacitance_ff = vecmax(loads)
let current_ua = supplies[0]
echo "settling_error_pct = $&settling_error_pct"
echo "settling_error_off_pct = $&settling_error_off_pct"
echo "assist_ratio = $&assist_ratio"
echo "gain_error_pct = $&gain_error_pct"
echo "window_cm_error_mv = $&window_cm_error_mv"
echo "input_capacitance_ff = $&input_capacitance_ff"
echo "current_ua = $&current_ua"
.endc
.end
