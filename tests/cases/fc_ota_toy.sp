* Behavioural stand-in for fc_ota with known loop gains, for the ota_ac bench tests.
* Differential path: gm1 into r1 || c1, then gm2 into each inner output, r2 to vcmo on each,
* and rs from each inner output to its port. The outp side conducts (1 + kp*d)/r2 at d volts
* from vcmo, so its gain falls with level on one side when kp is not zero.
* Common-mode path: cmfb, loaded by rb || (cb + rz) as a stand-in for the gate, drives gm3 out of
* each inner output. ioff flows into both inner outputs and the CMFB must pull it back.
* cmref is an ideal 0.75 V that the gate load and gm3 are taken from, so the pull is zero at cmfb = cmref.
.subckt fc_ota inp inn outp outn cmfb cmref ibias iaux1 iaux2 vdda vssa
cinp inp vssa {cin}
cinn inn vssa {cin}
ga vssa a inp inn {gm1}
ra a vssa {r1}
ca a vssa {c1}
gp vssa op a vssa {gm2/2}
gn on vssa a vssa {gm2/2}
vmid mid vssa {vcmo}
bp op mid i = (v(op,mid) + {kp/2}*v(op,mid)*v(op,mid))/{r2}
rn on mid {r2}
rsp op outp {rs}
rsn on outn {rs}
ioffp vssa op {ioff}
ioffn vssa on {ioff}
vref cmref vssa 0.75
rb cmfb cmref {rb}
cb cmfb z {cb}
rz z cmref {rz}
gcp op vssa cmfb cmref {gm3}
gcn on vssa cmfb cmref {gm3}
rbias ibias vssa 10k
rsupply vdda vssa 6k
.ends fc_ota
