* two mirrored halves in the form of a flat extraction, for the symmetry tests
.subckt halves sump sumn outp outn csbp csbn caop caon vdda vssa p2
X0 csbp__a_n10_20t0 p2__label3xt0 sump__a_n10_40t0 vssa__label6xt0 sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
X1 csbn__a_10_20t0 p2__label3xt1 sumn__a_10_40t0 vssa__label6xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.56 pd=4.28 as=0.56 ps=4.28 w=4 l=0.15
R0 sump__a_n10_40t0 sump__a_n10_40n1 12.4
R1 sumn__a_10_40t0 sumn__a_10_40n1 12.4

* SUMMING NODES
C0 sump__a_n10_40t0 outp__label1xt0 4.5f
C1 sump__a_n10_40n1 outp__label1xt3 5.5e-15
C2 sumn__a_10_40t0 outn__label2xt0 1e-14
C3 sump__a_n10_40t0 sump__a_n10_40n1 30f
C4 sump__a_n10_40n1 caop__a_n20_0t2 3f
C5 sumn caon__a_20_0t2 0.003p
C6 sump__a_n10_40t0 sumn__a_10_40t0 2.4fF

* SAMPLING PLATES, CROSSED TO THE OTHER SIDE'S CA
C7 csbp__a_n10_20t0 caon__a_20_0n4 2.5f
C8 csbn__a_10_20t0 caop__a_n20_0n4 2.5f
C9 csbp__a_n10_20t0 sump__a_n10_40n1 8f
C10 csbn sumn__a_10_40n1 8f

* OUTPUTS
C11 outp__label1xt0 vdda__label5xt0 6f
C12 outn__label2xt2 vdda__label5xt1 6.2f
.ends halves
