v {xschem version=3.4.7 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
N -180 -160 -140 -160 {lab=inp}
N -180 -140 -140 -140 {lab=inn}
N -180 -120 -140 -120 {lab=vcmi}
N -180 -100 -140 -100 {lab=vcmo}
N -180 -80 -140 -80 {lab=rst}
N -180 -60 -140 -60 {lab=rstb}
N -180 -40 -140 -40 {lab=ibias}
N -180 -20 -140 -20 {lab=p1}
N -180 0 -140 0 {lab=p1b}
N -180 20 -140 20 {lab=p2}
N -180 40 -140 40 {lab=p2b}
N -180 60 -140 60 {lab=p2sca}
N -180 80 -140 80 {lab=p2scab}
N -180 100 -140 100 {lab=p2pc}
N -180 120 -140 120 {lab=p2pcb}
N -180 140 -140 140 {lab=p1e}
N -180 160 -140 160 {lab=p1eb}
N 140 -160 180 -160 {lab=outp}
N 140 -140 180 -140 {lab=outn}
N 140 -120 180 -120 {lab=loadp}
N 140 -100 180 -100 {lab=loadn}
N 0 -260 0 -220 {lab=vdda}
N 0 220 0 260 {lab=vssa}
C {sc_integrator.sym} 0 0 0 0 {name=x1}
C {devices/ipin.sym} -180 -160 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -180 -140 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -180 -120 0 0 {name=p3 lab=vcmi}
C {devices/ipin.sym} -180 -100 0 0 {name=p4 lab=vcmo}
C {devices/ipin.sym} -180 -80 0 0 {name=p5 lab=rst}
C {devices/ipin.sym} -180 -60 0 0 {name=p6 lab=rstb}
C {devices/ipin.sym} -180 -40 0 0 {name=p7 lab=ibias}
C {devices/ipin.sym} -180 -20 0 0 {name=p8 lab=p1}
C {devices/ipin.sym} -180 0 0 0 {name=p9 lab=p1b}
C {devices/ipin.sym} -180 20 0 0 {name=p10 lab=p2}
C {devices/ipin.sym} -180 40 0 0 {name=p11 lab=p2b}
C {devices/ipin.sym} -180 60 0 0 {name=p12 lab=p2sca}
C {devices/ipin.sym} -180 80 0 0 {name=p13 lab=p2scab}
C {devices/ipin.sym} -180 100 0 0 {name=p14 lab=p2pc}
C {devices/ipin.sym} -180 120 0 0 {name=p15 lab=p2pcb}
C {devices/ipin.sym} -180 140 0 0 {name=p16 lab=p1e}
C {devices/ipin.sym} -180 160 0 0 {name=p17 lab=p1eb}
C {devices/opin.sym} 180 -160 0 0 {name=p18 lab=outp}
C {devices/opin.sym} 180 -140 0 0 {name=p19 lab=outn}
C {devices/opin.sym} 180 -120 0 0 {name=p20 lab=loadp}
C {devices/opin.sym} 180 -100 0 0 {name=p21 lab=loadn}
C {devices/iopin.sym} 0 -260 3 0 {name=p22 lab=vdda}
C {devices/iopin.sym} 0 260 1 0 {name=p23 lab=vssa}
