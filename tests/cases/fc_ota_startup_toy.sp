* Behavioural stand-in for fc_ota with a start-up that is set by hand, for the ota_startup tests.
* ibias takes no current before tbias, so the reference drives it to the supply, and 37.5 kohm
* after, up to take times the 20 uA reference. The outputs sit at 1.25 V before tcm and at
* vcmo + cmoff after, whatever the wrapper does to cmfb.
.subckt fc_ota inp inn outp outn cmfb cmref ibias iaux1 iaux2 vdda vssa
bbias ibias vssa i = (time < {tbias}) ? 0 : min(v(ibias)/37.5k, {take}*20u)
bp outp vssa v = (time < {tcm}) ? 1.25 : {vcmo + cmoff}
bn outn vssa v = (time < {tcm}) ? 1.25 : {vcmo + cmoff}
vref cmref vssa 0.75
rsupply vdda vssa 6k
.ends fc_ota
