* Stand-in integrator for the integrator_run bench with a fully differential ideal OTA: it draws no
* input current, its transconductance tgm acts on the difference of the summing nodes, and an ideal
* loop holds the output common mode at vcmo. The summing nodes' common mode is then set by charge
* alone, as in the real cell. In p1e Cs's summing plate goes to vcmi + tpump, and tkick couples rst to
* each summing node, so that its fall kicks them. Each summing node has 50 fF to ground, as of an input
* gate, and each output 100 fF, so that neither loop is faster than the time step.
.param tgm=2m tpump=0 tkick=0
.subckt sc_integrator inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb p1e p1eb vdda vssa
rbias ibias vssa 10k
vbref bref vcmi {tpump}
xp inp sump outp loadp bref vcmi vcmo rst p1 p1e p2 vssa half
xn inn sumn outn loadn bref vcmi vcmo rst p1 p1e p2 vssa half
bp vssa outp i = {tgm}/2*(v(sumn) - v(sump)) - 2m*((v(outp) + v(outn))/2 - v(vcmo))
bn vssa outn i = {tgm}/2*(v(sump) - v(sumn)) - 2m*((v(outp) + v(outn))/2 - v(vcmo))
ckickp sump rst {max(tkick, 1e-18)}
ckickn sumn rst {max(tkick, 1e-18)}
cgatep sump vssa 50f
cgaten sumn vssa 50f
coutp outp vssa 100f
coutn outn vssa 100f
.ends sc_integrator

.subckt half in sum out load bref vcmi vcmo rst p1 p1e p2 vssa
s1 in a p1 vssa ideal
s2 a vcmo p2 vssa ideal
s3 b bref p1e vssa ideal
s4 b sum p2 vssa ideal
cs a b 288f
cint sum out 576f
s5 sum vcmi rst vssa ideal
s6 out vcmo rst vssa ideal
s7 out load p2 vssa ideal
.model ideal sw vt=0.9 vh=0.01 ron=100 roff=1e15
.ends half
