* Stand-in integrator for the integrator_step bench: on each side an ideal transconductor tgm holds the
* virtual ground at vcmi (the reference paper's Fig. 2(a)), with ideal switches, Cs 288 fF and Cint
* 576 fF, and no assist paths, so the settling is first order and known in closed form.
.subckt sc_integrator inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb vdda vssa
rbias ibias vssa 10k
xp inp outp loadp vcmi vcmo rst p1 p2 vssa half
xn inn outn loadn vcmi vcmo rst p1 p2 vssa half
.ends sc_integrator

.subckt half in out load vcmi vcmo rst p1 p2 vssa
s1 in a p1 vssa ideal
s2 a vcmo p2 vssa ideal
s3 b vcmi p1 vssa ideal
s4 b x p2 vssa ideal
cs a b 288f
cint x out 576f
gota vssa out vcmi x {tgm}
s5 x vcmi rst vssa ideal
s6 out vcmo rst vssa ideal
s7 out load p2 vssa ideal
.model ideal sw vt=0.9 vh=0.01 ron=1 roff=1e15
.ends half
