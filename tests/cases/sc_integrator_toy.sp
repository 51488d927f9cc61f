* First-order stand-in: on each side an ideal transconductor holds the virtual ground at vcmi (the
* reference paper's Fig. 2(a)), with ideal switches, Cint 576 fF and no assist paths. The p side's
* transconductance is tgm*tslow when the sign of the input sampled under reset is tslowfirst.
* tshift and tfirst shift the differential output of every step and of the first step by a charge
* put on Cs's island while it floats, through cinj. Each summing node has 50 fF to ground and each
* output 100 fF, so that no node is left without capacitance when a switch opens.
.param tcs=288f tslow=1 tslowfirst=1 tcm=0 tcinp=0 tcinn=0 tshift=0 tfirst=0
.subckt sc_integrator inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb p1e p1eb vdda vssa
rbias ibias vssa 10k
bfirst sense vssa v = v(inp) - v(inn)
shold sense firstin rst vssa ideal
chold firstin vssa 1p

* SHIFTS
* The step part rises when p1 falls and falls when p1 rises again, so that it moves only while the
* island floats or is held at vcmi by S3. The first part rises with rstb and stays.
bshiftp qp vssa v = -5*(tshift*v(p1b)*v(p1eb)/({vdd}*{vdd}) + tfirst*v(rstb)/{vdd})
bshiftn qn vssa v = 5*(tshift*v(p1b)*v(p1eb)/({vdd}*{vdd}) + tfirst*v(rstb)/{vdd})

xp inp outp loadp vcmi vcmo rst p1 p1e p2 firstin qp vssa half slowable=1 extra={tcinp}
xn inn outn loadn vcmi vcmo rst p1 p1e p2 firstin qn vssa half slowable=0 extra={tcinn}
.model ideal sw vt=0.9 vh=0.01 ron=10 roff=1e15
.ends sc_integrator

.subckt half in out load vcmi vcmo rst p1 p1e p2 firstin q vssa slowable=0 extra=0
vref ref vcmo {tcm}
s1 in a p1 vssa ideal
s2 a ref p2 vssa settle
s3 b vcmi p1e vssa ideal
s4 b x p2 vssa settle
cs a b {tcs}
cinj b q 57.6f                     ; Cint/10, so q moves the output by a tenth of its own change
cint x out 576f
cgate x vssa 50f
cout out vssa 100f
bota vssa out i = {tgm}*(v(vcmi) - v(x))*((slowable > 0.5) && (v(firstin)*tslowfirst > 0) ? tslow : 1)
s5 x vcmi rst vssa ideal
s6 out vcmo rst vssa ideal
s7 out load p2 vssa settle
s8 in c p1 vssa ideal
s9 c vcmo p2 vssa ideal
cextra c vssa {max(extra, 1e-18)}
* The switches of p2 have 1 ohm, so that gm times their resistance stays below 1e-3 and the
* settling is first order to within 0.3 %. The others keep 10 ohm, because with 1 ohm the bench
* reads the input capacitance 1.5 % low.
.model ideal sw vt=0.9 vh=0.01 ron=10 roff=1e15
.model settle sw vt=0.9 vh=0.01 ron=1 roff=1e15
.ends half
