* a two-net stand-in of the integrator's schematic, for the wiring table's tests
.subckt fc_ota inp inn outp outn vdda vssa
.ends fc_ota
.subckt sc_integrator inp outp vcmo vdda vssa
xota sump sumn outp outn vdda vssa fc_ota
XMS1NP_0 inp p1 sump vssa sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
.ends sc_integrator
