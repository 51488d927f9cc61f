StrongARM comparator input-referred offset by successive approximation at vcmo
vdd vdda 0 {vdd}
vss vssa 0 0
vclk clk 0 pulse(0 {vdd} 1n 100p 100p 12.4n 25n)
xdut inp inn clk outp outn q qb vdda vssa strongarm
cq q 0 10f
cqb qb 0 10f

* INPUT
* The difference is split evenly about vcmo. The loop below alters both halves.
vcm cm 0 {vcmo}
vinp inp cm dc 0
vinn cm inn dc 0

.control
* SEARCH
* Each step is one clock period from the reset operating point: 1 ns of reset, the evaluation and
* 1 ns of the next reset, at whose end q is read. Both ends of the range are tried first, and a
* range that does not hold the trip point gives no figure. Eleven halvings of 80 mV leave 39 uV.
let low = -0.04
let high = 0.04
let decided = vector(2)
let level = 0
let half = 0
let q_last = 0
let index = 0
while index lt 13
  if index eq 0
    let level = low
  end
  if index eq 1
    let level = high
  end
  if index gt 1
    let level = (low + high)/2
  end
  let side = level/2
  alter vinp dc = $&side
  alter vinn dc = $&side
  tran 100p 14.5n
  let half = v(vdda)[0]/2
  let q_last = v(q)[length(v(q)) - 1]
  if index lt 2
    let decided[index] = q_last gt half
  else
    if q_last gt half
      let high = level
    else
      let low = level
    end
  end
  destroy all
  let index = index + 1
end

if decided[0] eq 0 and decided[1] eq 1
  let offset_mv = (low + high)/2*1000
  let offset_magnitude_mv = abs(offset_mv)
  echo "offset_mv = $&offset_mv"
  echo "offset_magnitude_mv = $&offset_magnitude_mv"
end
.endc
.end
