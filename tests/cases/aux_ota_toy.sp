* Stand-in auxiliary OTA for the aux_dc bench: a transconductance into an output conductance, and a
* supply current, that change linearly with the input level, so that loop gain and current are known.
* tgm, tg0, tk, ti0 and tm are set by the test.
.subckt aux_ota inp inn out ibias vdda vssa
rbias ibias vssa 50k
gdiff vssa out inp inn {tgm}
bload out vssa i = (v(out) - {vcmo})*{tg0}*(1 + {tk}*(v(inp) - {vcmo}))
bsupply vdda vssa i = {ti0}*(1 + {tm}*(v(inp) - {vcmo}))
.ends aux_ota
