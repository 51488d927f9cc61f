* Behavioural StrongARM for the comparator benches. Each held output follows its own decided level
* through a switch that closes at the clock's half-supply rise, so that it falls in tau*ln(2).
* tflip = -1 decides the wrong sign, thyst shifts the threshold towards the held state, toffset is
* the trip point, tckick couples the clock onto inp, and trup, trdown and tce load the clock and
* the supply by known amounts.
.param tflip=1 thyst=0 toffset=0 tauq=500p tauqb=500p tckick=1e-18 trup=1e15 trdown=1e15 tce=1e-18
.subckt strongarm inp inn clk outp outn q qb vdda vssa
bdecide decided vssa v = v(vdda)*(0.5 + 0.5*tanh(1e5*({tflip}*(v(inp, inn) - {toffset}) + {thyst}*(v(heldq, heldqb))/v(vdda))))
edecidedb decidedb vssa vdda decided 1
sholdq decided heldq clk vssa hold_q
sholdqb decidedb heldqb clk vssa hold_qb
cheldq heldq vssa 100f
cheldqb heldqb vssa 100f
eq q vssa heldq vssa 1
eqb qb vssa heldqb vssa 1
rp outp vssa 1meg
rn outn vssa 1meg
.model hold_q sw vt={vdd/2} vh=0 ron={tauq/100f} roff=1e15
.model hold_qb sw vt={vdd/2} vh=0 ron={tauqb/100f} roff=1e15

* KICK
ckick clk inp {tckick}

* LOADS
* tce is charged from the supply while the clock is high and emptied to ground while it is low.
rup clk vdda {trup}
rdown clk vssa {trdown}
scharge vdda pumped clk vssa on_high
sempty pumped vssa clk vssa on_low
cpumped pumped vssa {tce}
.model on_high sw vt={vdd/2} vh=0 ron=1k roff=1e15
.model on_low sw vt={vdd/2} vh=0 ron=1e15 roff=1k
.ends strongarm
