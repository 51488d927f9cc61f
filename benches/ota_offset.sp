main OTA offset and output common mode in unity-gain feedback
vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias {ibias}
voutcm vcmo 0 {vcmo}
vaux1 iaux1 0 0.7
vaux2 iaux2 0 0.7
xdut inp inn outp outn cmsp cmsn vcmo ibias iaux1 iaux2 vdda vssa ota_hold
vsensep cmsp outp 0
vsensen cmsn outn 0

* LEVEL-SHIFTED FEEDBACK
* Each input follows the opposite output, shifted from vcmo up to vcmi by a series source. The
* same shift as a VCVS from vcmo left gmin and source stepping stalled on one mismatch sample.
vshiftn inn outp {vcmi-vcmo}
vshiftp inp outn {vcmi-vcmo}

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
op
let offset_mv = v(outp,outn)*1000
let output_cm_mv = ((v(outp) + v(outn))/2 - v(vcmo))*1000
print offset_mv output_cm_mv
.endc
.end
