* Stand-in integrator for the integrator_step bench: on each side an ideal transconductor holds the
* virtual ground at vcmi (the reference paper's Fig. 2(a)), with ideal switches, Cint 576 fF and no
* assist paths, so the settling is first order and known in closed form. Cs is tcs (288 fF for the
* drawn ratio). The p side's transconductance is tgm*tslow when the sign of the input sampled under
* reset is tslowfirst, and tgm otherwise. In p2 Cs's input plate goes to vcmo + tcm, and in p1 the
* input also charges tcinp or tcinn, which p2 returns to vcmo. Each summing node has 50 fF to ground,
* as of an input gate, and each output 100 fF, so that no node is left without capacitance when a
* switch opens.
.param tcs=288f tslow=1 tslowfirst=1 tcm=0 tcinp=0 tcinn=0
.subckt sc_integrator inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb p1e p1eb vdda vssa
rbias ibias vssa 10k
bfirst sense vssa v = v(inp) - v(inn)
shold sense firstin rst vssa ideal
chold firstin vssa 1p
xp inp outp loadp vcmi vcmo rst p1 p1e p2 firstin vssa half slowable=1 extra={tcinp}
xn inn outn loadn vcmi vcmo rst p1 p1e p2 firstin vssa half slowable=0 extra={tcinn}
.model ideal sw vt=0.9 vh=0.01 ron=10 roff=1e15
.ends sc_integrator

.subckt half in out load vcmi vcmo rst p1 p1e p2 firstin vssa slowable=0 extra=0
vref ref vcmo {tcm}
s1 in a p1 vssa ideal
s2 a ref p2 vssa ideal
s3 b vcmi p1e vssa ideal
s4 b x p2 vssa ideal
cs a b {tcs}
cint x out 576f
cgate x vssa 50f
cout out vssa 100f
bota vssa out i = {tgm}*(v(vcmi) - v(x))*((slowable > 0.5) && (v(firstin)*tslowfirst > 0) ? tslow : 1)
s5 x vcmi rst vssa ideal
s6 out vcmo rst vssa ideal
s7 out load p2 vssa ideal
s8 in c p1 vssa ideal
s9 c vcmo p2 vssa ideal
cextra c vssa {max(extra, 1e-18)}
.model ideal sw vt=0.9 vh=0.01 ron=10 roff=1e15
.ends half
