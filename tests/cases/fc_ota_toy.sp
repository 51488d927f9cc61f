* Behavioural stand-in for fc_ota with known loop gains, for the ota_ac bench tests.
* Differential path: gm1 into r1 || c1, then gm2 into each output, r2 to vcmo on each output.
* Common-mode path: the sensed common mode drives gc into rb || (cb + rz), then gm3 into each output.
.subckt fc_ota inp inn outp outn cmsp cmsn vcmo ibias iaux1 iaux2 vdda vssa
ga vssa a inp inn {gm1}
ra a vssa {r1}
ca a vssa {c1}
gp vssa outp a vssa {gm2/2}
gn outn vssa a vssa {gm2/2}
rp outp vcmo {r2}
rn outn vcmo {r2}
gbp vssa b cmsp vcmo {gc/2}
gbn vssa b cmsn vcmo {gc/2}
rb b vssa {rb}
cb b z {cb}
rz z vssa {rz}
gcp outp vssa b vssa {gm3}
gcn outn vssa b vssa {gm3}
rbias ibias vssa 10k
rsupply vdda vssa 6k
.ends fc_ota
