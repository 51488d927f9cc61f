StrongARM comparator kickback onto sampled and held inputs
vdd vdda 0 {vdd}
vss vssa 0 0
vclk clk 0 pulse(0 {vdd} 2n 100p 100p 12.4n 25n)
xdut inp inn clk outp outn q qb vdda vssa strongarm
cq q 0 10f
cqb qb 0 10f

* SAMPLED INPUTS
* Each input is driven through an ideal switch onto its own 600 fF. The first period decides 0.5 V of
* the opposite sign, the case's input is taken from 15 ns, and the switches open at 26.5 ns, before
* the clock rises at 27 ns. The loop sets both levels of each drive.
vcm cm 0 {vcmo}
vdrivep drivep cm pulse(-0.25 0.25 15n 100p 100p 1 1)
vdriven driven cm pulse(0.25 -0.25 15n 100p 100p 1 1)
vsample sample 0 pwl(0 1 26.5n 1 26.6n 0)
ssamplep drivep inp sample 0 ideal
ssamplen driven inn sample 0 ideal
csamplep inp 0 600f
csamplen inn 0 600f
.model ideal sw vt=0.5 vh=0 ron=10 roff=1e15

.control
* CASES
* Held values are read at 26.8 ns, and the window runs to the next rise at 52 ns.
let cases = vector(4)
let cases[0] = 1m
let cases[1] = -1m
let cases[2] = 0.5
let cases[3] = -0.5
let kickback_mv = 0
let kickback_cm_mv = 0
let index = 0
while index lt 4
  let level = cases[index]
  let first = 0.25
  if level gt 0
    let first = -0.25
  end
  let second = level/2
  let first_n = -first
  let second_n = -second
  alter @vdrivep[pulse] = [ $&first $&second 15n 100p 100p 1 1 ]
  alter @vdriven[pulse] = [ $&first_n $&second_n 15n 100p 100p 1 1 ]
  tran 50p 52n

  let differential = v(inp) - v(inn)
  let common = (v(inp) + v(inn))/2
  meas tran held_dm find differential at=26.8n
  meas tran held_cm find common at=26.8n
  meas tran top_dm max differential from=26.8n to=52n
  meas tran bottom_dm min differential from=26.8n to=52n
  meas tran top_cm max common from=26.8n to=52n
  meas tran bottom_cm min common from=26.8n to=52n
  let dm_mv = 1000*max(top_dm - held_dm, held_dm - bottom_dm)
  let cm_mv = 1000*max(top_cm - held_cm, held_cm - bottom_cm)
  if dm_mv gt kickback_mv
    let kickback_mv = dm_mv
  end
  if cm_mv gt kickback_cm_mv
    let kickback_cm_mv = cm_mv
  end
  echo "case $&level: $&dm_mv mV differential, $&cm_mv mV common mode"
  destroy all
  let index = index + 1
end
echo "kickback_mv = $&kickback_mv"
echo "kickback_cm_mv = $&kickback_cm_mv"
.endc
.end
