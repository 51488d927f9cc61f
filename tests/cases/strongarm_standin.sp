* Hand-written transistor-level stand-in of the StrongARM comparator, kit devices, for the bench tests.
.subckt strongarm inp inn clk outp outn q qb vdda vssa
* clocks: core clock buffered, isolation opens on clk rise and closes after a delayed clk falls
xi1n c1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xi1p c1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xi2n clkc c1 vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15
xi2p clkc c1 vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.15
xd1n d1 clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xd1p d1 clk vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
xd2n clkd d1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=3
xd2p clkd d1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=3
* non = nor(clk, clkd)
xo1 non clk vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo2 non clkd vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo3 o3 clk vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
xo4 non clkd o3 vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
xo5n pon non vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xo5p pon non vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsnp gp non inp vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xspp gp pon inp vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xsnn gn non inn vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15
xspn gn pon inn vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* core
xm0 tail clkc vssa vssa sky130_fd_pr__nfet_01v8 w=4 l=0.15
xm1 x gp tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.8
xm2 y gn tail vssa sky130_fd_pr__nfet_01v8 w=8 l=0.8
xm3 outn outp x vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm4 outp outn y vssa sky130_fd_pr__nfet_01v8 w=2 l=0.3
xm5 outn outp vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3
xm6 outp outn vdda vdda sky130_fd_pr__pfet_01v8 w=2 l=0.3
xr1 outn clkc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr2 outp clkc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr3 x clkc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
xr4 y clkc vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
* output inverters, so that the latch's state never loads the core
xvpn ap outp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xvpp ap outp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
xvnn an outn vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xvnp an outn vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15
* NOR latch: q = nor(ap, qb), qb = nor(an, q)
xa1 q ap vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa2 q qb vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xa3 a ap vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xa4 q qb a vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xb1 qb an vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb2 qb q vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15
xb3 b an vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xb4 qb q b vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15
xcxp vssa gp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2
xcxp2 vssa gp vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2
xcxn vssa gn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2
xcxn2 vssa gn vssa vssa sky130_fd_pr__nfet_01v8 w=2 l=2
.ends
