* an extracted stand-in: pieces of sump and outp, a net inside the OTA and a wire-to-wire pair
.subckt sc_integrator inp outp vcmo vdda vssa
X0 inp__1 p1 sump__a_1_2 vssa__label1 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
C0 sump__a_1_2 outp 2.0e-15
C1 sump outp__piece3 1.5e-15
C2 outp sump 0.5e-15
C3 sump xota_fold1 3.0e-15
C4 vssa__label1 vssa 9e-15
C5 inp vdda 1e-16
.ends
