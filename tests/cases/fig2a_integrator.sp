integrating phase of an SC integrator with an ideal transconductor (the reference paper's Fig. 2(a))
.param cs=288f cint=576f cload=0 cin=0 gota=100u vstep=-1 tstep=1n target=0.01

vin in 0 pwl(0 0 {tstep} 0 {tstep+1p} {vstep})
csample in x {cs}
cint x out {cint}
gota out 0 x 0 {gota}
cinput x 0 {cin}
cl out 0 {cload}

* FIXED REFERENCE FOR THE MEASUREMENT
vfinal final 0 {-cs/cint*vstep}
vband band 0 {(1-target)*(-cs/cint*vstep)}
vstart start 0 {tstep+1p}

.control
tran 1p 60n uic
let settle = (abs(v(out) - v(final)) gt abs(v(final) - v(band)))
meas tran last_outside when settle=0.5 fall=last
let settle_ns = (last_outside - v(start)[0])*1e9
let final_v = v(out)[length(v(out))-1]
echo "settle_ns = $&settle_ns"
echo "final_v = $&final_v"
.endc
.end
