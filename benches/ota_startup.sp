main OTA bias start-up from a supply ramp

* The supply ramps from 0 to vdd in 1 us. The 20 uA reference gives out within about 50 mV of the
* supply, as a PMOS mirror would, so ibias can rise to the supply while the cell takes no current.
vdd vdda 0 dc {vdd} pwl(0 0 1u {vdd})
vss vssa 0 0
vrefsense vdda refin 0
vreflevel reflevel 0 {ibias}               ; the reference in amperes, as volts for the control block
bref refin ibias i = {ibias}*tanh(max(v(refin, ibias), 0)/0.05)
bvcmo vcmo 0 v = min({vcmo}, v(vdda))
baux1 iaux1 0 v = min(0.7, v(vdda))
baux2 iaux2 0 v = min(0.7, v(vdda))
xdut inp inn outp outn outp outn vcmo ibias iaux1 iaux2 vdda vssa ota_hold
vshiftn inn outp {vcmi-vcmo}
vshiftp inp outn {vcmi-vcmo}
cloadp outp 0 600f
cloadn outn 0 600f

* startup_us is the last time at which the cell takes less than 98 % of the reference, or the output
* common mode is more than 20 mV from vcmo. The operating point is not used, because on the
* extracted netlist it can find the state in which the bias never starts.
* MAIN OTA WITH ITS CMFB NETWORK
* The integrator holds the main OTA's switched-capacitor CMFB. Here each side has its Cc, one unit
* of the integrator's array from the sense input to cmfb. Cf is refreshed to vcmo - cmref once a
* 25 ns period, so on average it acts as a resistor of T/Cf (86.8 kOhm for the 288 fF unit at tt)
* from a source at cmref plus the output common mode less vcmo. The resistor also gives cmfb its
* operating point.

* INTEGRATION PHASE
.subckt ota_hold inp inn outp outn cmsp cmsn vcmo ibias iaux1 iaux2 vdda vssa
xcore inp inn outp outn cmfb cmref ibias iaux1 iaux2 vdda vssa fc_ota
xccp cmfb cmsp sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
xccn cmfb cmsn sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
* level = cmref + (cmsp + cmsn)/2 - vcmo, from linear sources: as one B source it took the start-up
* transient from 2 to 12 Newton iterations a time point.
ecmref sum1 0 cmref 0 1
ecmsp sum2 sum1 cmsp 0 0.5
ecmsn sum3 sum2 cmsn 0 0.5
ecmfb level sum3 0 vcmo 1
rcmfb level cmfb 86.8k
.ends ota_hold

.control
tran 2n 10u
meas tran ibias_end_v find v(ibias) at=10u
let bias_out = i(vrefsense) lt 0.98*v(reflevel)
let cm_out = abs((v(outp) + v(outn))/2 - v(vcmo)) gt 0.02
let startup_us = vecmax(time*(bias_out + cm_out gt 0))*1e6
print startup_us
.endc
.end
