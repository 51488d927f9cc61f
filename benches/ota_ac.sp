main OTA open-loop AC response and loop margins

* OPEN LOOP
* Inputs get their DC level from vcmi through 1 GH and the AC drive through 1 F, so the
* operating point is the open-loop one and the bias path is open above a few uHz.
vdd vdda 0 {vdd}
vss vssa 0 0
vrefsense vdda refsupply 0
iref refsupply ibias {ibias}
vincm incm 0 {vcmi}
voutcm vcmo 0 {vcmo}
vaux1 iaux1 0 0.7
vaux2 iaux2 0 0.7
xdut inp inn outp outn cmsp cmsn vcmo ibias iaux1 iaux2 vdda vssa fc_ota
vsensep cmsp outp 0
vsensen cmsn outn 0
cloadp outp 0 600f
cloadn outn 0 600f
lbiasp inp incm 1g
lbiasn inn incm 1g
cdrivep drivep inp 1
cdriven driven inn 1
vdrivep drivep 0 dc 0 ac 0.5
vdriven driven 0 dc 0 ac 0.5 180

* COMMON-MODE LOOP WITH THE BENCH LOAD
vdd_a vdda_a 0 {vdd}
iref_a vdda_a ibias_a {ibias}
vaux1_a iaux1_a 0 0.7
vaux2_a iaux2_a 0 0.7
xcm_a incm incm outp_a outn_a cmsp_a cmsn_a vcmo ibias_a iaux1_a iaux2_a vdda_a vssa fc_ota
vbreakp_a cmsp_a outp_a dc 0 ac 1
vbreakn_a cmsn_a outn_a dc 0 ac 1
cloadp_a outp_a 0 600f
cloadn_a outn_a 0 600f

* COMMON-MODE LOOP WITH THE SAMPLING-PHASE NETWORK
* The floating input nodes hold vcmi through 1 Gohm only.
vdd_b vdda_b 0 {vdd}
iref_b vdda_b ibias_b {ibias}
vaux1_b iaux1_b 0 0.7
vaux2_b iaux2_b 0 0.7
xcm_b nodep_b noden_b outp_b outn_b cmsp_b cmsn_b vcmo ibias_b iaux1_b iaux2_b vdda_b vssa fc_ota
vbreakp_b cmsp_b outp_b dc 0 ac 1
vbreakn_b cmsn_b outn_b dc 0 ac 1
cwirep_b outp_b 0 150f
cwiren_b outn_b 0 150f
csamplep_b outp_b noden_b 576f
csamplen_b outn_b nodep_b 576f
cnodep_b nodep_b 0 100f
cnoden_b noden_b 0 100f
rnodep_b nodep_b incm 1g
rnoden_b noden_b incm 1g

* DIFFERENTIAL LOOP WITH THE SAMPLING-PHASE NETWORK
vdd_c vdda_c 0 {vdd}
iref_c vdda_c ibias_c {ibias}
vaux1_c iaux1_c 0 0.7
vaux2_c iaux2_c 0 0.7
xdm_c inp_c inn_c outp_c outn_c outp_c outn_c vcmo ibias_c iaux1_c iaux2_c vdda_c vssa fc_ota
cwirep_c outp_c 0 150f
cwiren_c outn_c 0 150f
csamplep_c outp_c noden_c 576f
csamplen_c outn_c nodep_c 576f
cnodep_c nodep_c 0 100f
cnoden_c noden_c 0 100f
rnodep_c nodep_c incm 1g
rnoden_c noden_c incm 1g
vbreakp_c inp_c nodep_c dc 0 ac 0.5
vbreakn_c inn_c noden_c dc 0 ac 0.5 180

.control
op
let current_ua = (-i(vdd) - i(vrefsense))*1e6
print current_ua

ac dec 50 10 20g

* DIFFERENTIAL GAIN
let gain = v(outp,outn)/v(inp,inn)
let gain_db = db(gain)
let gain_phase = 180 + cph(gain)*180/pi
meas ac dc_gain_db find gain_db at=10
meas ac ugf_hz when gain_db=0 fall=1
meas ac phase_margin_deg find gain_phase when gain_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
print ugf_mhz

* COMMON-MODE LOOPS
* Each loop gain is taken with a minus sign, so a stable loop starts near 0 deg.
let loop_a = -(v(outp_a)+v(outn_a))/(v(cmsp_a)+v(cmsn_a))
let loop_a_db = db(loop_a)
let loop_a_phase = 180 + cph(loop_a)*180/pi
meas ac cmfb_pm_load_deg find loop_a_phase when loop_a_db=0 fall=1
let loop_b = -(v(outp_b)+v(outn_b))/(v(cmsp_b)+v(cmsn_b))
let loop_b_db = db(loop_b)
let loop_b_phase = 180 + cph(loop_b)*180/pi
meas ac cmfb_pm_sample_deg find loop_b_phase when loop_b_db=0 fall=1
let cmfb_phase_margin_deg = cmfb_pm_load_deg
if cmfb_pm_sample_deg < cmfb_phase_margin_deg
  let cmfb_phase_margin_deg = cmfb_pm_sample_deg
end
print cmfb_phase_margin_deg

* SAMPLING-PHASE DIFFERENTIAL LOOP
let loop_c = -v(nodep_c,noden_c)/v(inp_c,inn_c)
let loop_c_db = db(loop_c)
let loop_c_phase = 180 + cph(loop_c)*180/pi
meas ac p1_phase_margin_deg find loop_c_phase when loop_c_db=0 fall=1
.endc
.end
