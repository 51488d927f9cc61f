* Stand-in for the kit's MIM capacitor: 2 fF/um2 of w x l, both in um, with no perimeter term
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1 mf=1
c1 c0 c1 {2e-15*w*l*mf}
.ends sky130_fd_pr__cap_mim_m3_1
