main OTA open-loop gain, closed-loop margins, output common mode and swing gain

* Every loop is broken at one point in each of its two paths and measured twice, once with a
* series voltage source and once with a shunt current source, in two copies of the same circuit.
* The x side of a break is the gate it drives and the y side the node that drives it. The copies
* with the sampling-phase network hold the CMFB in its p1 state (ota_sample), the others in p2 (ota_hold).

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
xdut inp inn outp outn cmsp cmsn vcmo ibias iaux1 iaux2 vdda vssa ota_hold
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

* DIFFERENTIAL LOOP WITH THE BENCH LOAD
* Unity-gain feedback, each output to the opposite input, shifted from vcmo up to vcmi.
.subckt dm_load xp xn yp yn vcmo vssa
vaux1 iaux1 0 0.7
vaux2 iaux2 0 0.7
xota xn xp outp outn outp outn vcmo ibias iaux1 iaux2 vdda vssa ota_hold
vdd vdda 0 {vdd}
iref vdda ibias {ibias}
vshiftp yp outp {vcmi-vcmo}
vshiftn yn outn {vcmi-vcmo}
cloadp outp 0 600f
cloadn outn 0 600f
.ends dm_load
xdmv xvp xvn yvp yvn vcmo vssa dm_load
vinjp_dm xvp yvp dc 0 ac 0.5
vinjn_dm xvn yvn dc 0 ac 0.5 180
xdmi xip xin yip yin vcmo vssa dm_load
vprbp_dm yip xip 0
vprbn_dm yin xin 0
iinjp_dm 0 yip dc 0 ac 0.5
iinjn_dm 0 yin dc 0 ac 0.5 180

* COMMON-MODE LOOP WITH THE BENCH LOAD
* Inputs at vcmi; the loop is broken between each output and its sense input.
.subckt cm_load xp xn yp yn incm vcmo vssa
vaux1 iaux1 0 0.7
vaux2 iaux2 0 0.7
xota incm incm yp yn xp xn vcmo ibias iaux1 iaux2 vdda vssa ota_hold
vdd vdda 0 {vdd}
iref vdda ibias {ibias}
cloadp yp 0 600f
cloadn yn 0 600f
.ends cm_load
xcmv cvxp cvxn cvyp cvyn incm vcmo vssa cm_load
vinjp_cm cvxp cvyp dc 0 ac 1
vinjn_cm cvxn cvyn dc 0 ac 1
xcmi cixp cixn ciyp ciyn incm vcmo vssa cm_load
vprbp_cm ciyp cixp 0
vprbn_cm ciyn cixn 0
iinjp_cm 0 ciyp dc 0 ac 1
iinjn_cm 0 ciyn dc 0 ac 1

* SAMPLING-PHASE NETWORK
* 150 fF of wiring on each output and Cint to the opposite floating input node with 100 fF.
* The floating nodes hold vcmi through 1 Gohm only.
.subckt sampling outp outn nodep noden incm
cwirep outp 0 150f
cwiren outn 0 150f
csamplep outp noden 576f
csamplen outn nodep 576f
cnodep nodep 0 100f
cnoden noden 0 100f
rnodep nodep incm 1g
rnoden noden incm 1g
.ends sampling

* COMMON-MODE LOOP WITH THE SAMPLING-PHASE NETWORK
.subckt cm_sample xp xn yp yn incm vcmo vssa
vaux1 iaux1 0 0.7
vaux2 iaux2 0 0.7
xota nodep noden yp yn xp xn vcmo ibias iaux1 iaux2 vdda vssa ota_sample
vdd vdda 0 {vdd}
iref vdda ibias {ibias}
xnet yp yn nodep noden incm sampling
.ends cm_sample
xcsv svxp svxn svyp svyn incm vcmo vssa cm_sample
vinjp_cs svxp svyp dc 0 ac 1
vinjn_cs svxn svyn dc 0 ac 1
xcsi sixp sixn siyp siyn incm vcmo vssa cm_sample
vprbp_cs siyp sixp 0
vprbn_cs siyn sixn 0
iinjp_cs 0 siyp dc 0 ac 1
iinjn_cs 0 siyn dc 0 ac 1

* DIFFERENTIAL LOOP WITH THE SAMPLING-PHASE NETWORK
* Broken between each floating node and the input gate that it drives.
.subckt dm_sample xp xn yp yn incm vcmo vssa
vaux1 iaux1 0 0.7
vaux2 iaux2 0 0.7
xota xp xn outp outn outp outn vcmo ibias iaux1 iaux2 vdda vssa ota_sample
vdd vdda 0 {vdd}
iref vdda ibias {ibias}
xnet outp outn yp yn incm sampling
.ends dm_sample
xp1v pvxp pvxn pvyp pvyn incm vcmo vssa dm_sample
vinjp_p1 pvxp pvyp dc 0 ac 0.5
vinjn_p1 pvxn pvyn dc 0 ac 0.5 180
xp1i pixp pixn piyp piyn incm vcmo vssa dm_sample
vprbp_p1 piyp pixp 0
vprbn_p1 piyn pixn 0
iinjp_p1 0 piyp dc 0 ac 0.5
iinjn_p1 0 piyn dc 0 ac 0.5 180

* OUTPUTS HELD APART
* A source in series with 1 GH holds outp - outn at the target at DC and leaves the common mode
* to the CMFB. The open-loop gain is read at 10 Hz through 1 F, where the hold is open. A DC
* servo on the inputs did the same, but stalled gmin stepping on the extracted netlist at -40 C.
.subckt swing inp inn outp outn drivep driven incm vcmo vssa target=0.5
vaux1 iaux1 0 0.7
vaux2 iaux2 0 0.7
xota inp inn outp outn outp outn vcmo ibias iaux1 iaux2 vdda vssa ota_hold
vdd vdda 0 {vdd}
iref vdda ibias {ibias}
lhold outp apart 1g
vhold apart outn {target}
lbiasp inp incm 1g
lbiasn inn incm 1g
cdrivep drivep inp 1
cdriven driven inn 1
.ends swing
xswingup sup_p sup_n sup_outp sup_outn drivep driven incm vcmo vssa swing target={1.35-0.85}
xswingdown sdn_p sdn_n sdn_outp sdn_outn drivep driven incm vcmo vssa swing target={0.85-1.35}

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

* SAMPLING PHASE
* Cf of each side is in parallel with Cc.
.subckt ota_sample inp inn outp outn cmsp cmsn vcmo ibias iaux1 iaux2 vdda vssa
xcore inp inn outp outn cmfb cmref ibias iaux1 iaux2 vdda vssa fc_ota
xccp cmfb cmsp sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
xccn cmfb cmsn sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
xcfp cmfb cmsp sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
xcfn cmfb cmsn sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l}
* level = cmref + (cmsp + cmsn)/2 - vcmo, from linear sources: as one B source it took the start-up
* transient from 2 to 12 Newton iterations a time point.
ecmref sum1 0 cmref 0 1
ecmsp sum2 sum1 cmsp 0 0.5
ecmsn sum3 sum2 cmsn 0 0.5
ecmfb level sum3 0 vcmo 1
rcmfb level cmfb 86.8k
.ends ota_sample

.control
op
let current_ua = (-i(vdd) - i(vrefsense))*1e6
print current_ua
let output_cm_error_mv = abs((v(xdmv.outp) + v(xdmv.outn))/2 - v(vcmo))*1000
print output_cm_error_mv
let swing_up_cm_mv = ((v(sup_outp) + v(sup_outn))/2 - v(vcmo))*1000
let swing_down_cm_mv = ((v(sdn_outp) + v(sdn_outn))/2 - v(vcmo))*1000
print swing_up_cm_mv swing_down_cm_mv

ac dec 50 10 20g

* OPEN-LOOP GAIN
let gain = v(outp,outn)/v(inp,inn)
let gain_db = db(gain)
meas ac dc_gain_db find gain_db at=10
meas ac ugf_open_hz when gain_db=0 fall=1
let ugf_open_mhz = ugf_open_hz/1e6
print ugf_open_mhz

* SWING GAIN
let swing_up = v(sup_outp,sup_outn)/v(sup_p,sup_n)
let swing_down = v(sdn_outp,sdn_outn)/v(sdn_p,sdn_n)
let swing_up_db = db(swing_up)
let swing_down_db = db(swing_down)
meas ac swing_up_gain_db find swing_up_db at=10
meas ac swing_down_gain_db find swing_down_db at=10
let swing_gain_db = swing_up_gain_db
if swing_down_gain_db < swing_gain_db
  let swing_gain_db = swing_down_gain_db
end
print swing_gain_db

* LOOP GAINS
* tv and ti are the voltage and current return ratios at the break, and
* (tv*ti - 1)/(tv + ti + 2) the loop gain. Currents through the probes flow from y into x.
let tv_dm = -v(yvp,yvn)/v(xvp,xvn)
let ix_dm = i(vprbp_dm) - i(vprbn_dm)
let ti_dm = (1 - ix_dm)/ix_dm
let loop_dm = (tv_dm*ti_dm - 1)/(tv_dm + ti_dm + 2)

let tv_cm = -(v(cvyp) + v(cvyn))/(v(cvxp) + v(cvxn))
let ix_cm = i(vprbp_cm) + i(vprbn_cm)
let ti_cm = (2 - ix_cm)/ix_cm
let loop_cm = (tv_cm*ti_cm - 1)/(tv_cm + ti_cm + 2)

let tv_cs = -(v(svyp) + v(svyn))/(v(svxp) + v(svxn))
let ix_cs = i(vprbp_cs) + i(vprbn_cs)
let ti_cs = (2 - ix_cs)/ix_cs
let loop_cs = (tv_cs*ti_cs - 1)/(tv_cs + ti_cs + 2)

let tv_p1 = -v(pvyp,pvyn)/v(pvxp,pvxn)
let ix_p1 = i(vprbp_p1) - i(vprbn_p1)
let ti_p1 = (1 - ix_p1)/ix_p1
let loop_p1 = (tv_p1*ti_p1 - 1)/(tv_p1 + ti_p1 + 2)

* MARGINS
* A stable loop starts near 0 deg, so the margin is 180 deg plus the phase at unity gain.
let loop_dm_db = db(loop_dm)
let loop_dm_phase = 180 + cph(loop_dm)*180/pi
meas ac ugf_hz when loop_dm_db=0 fall=1
meas ac phase_margin_deg find loop_dm_phase when loop_dm_db=0 fall=1
let ugf_mhz = ugf_hz/1e6
print ugf_mhz

let loop_cm_db = db(loop_cm)
let loop_cm_phase = 180 + cph(loop_cm)*180/pi
meas ac cmfb_pm_load_deg find loop_cm_phase when loop_cm_db=0 fall=1
let loop_cs_db = db(loop_cs)
let loop_cs_phase = 180 + cph(loop_cs)*180/pi
meas ac cmfb_pm_sample_deg find loop_cs_phase when loop_cs_db=0 fall=1
let cmfb_phase_margin_deg = cmfb_pm_load_deg
if cmfb_pm_sample_deg < cmfb_phase_margin_deg
  let cmfb_phase_margin_deg = cmfb_pm_sample_deg
end
print cmfb_phase_margin_deg

let loop_p1_db = db(loop_p1)
let loop_p1_phase = 180 + cph(loop_p1)*180/pi
meas ac p1_phase_margin_deg find loop_p1_phase when loop_p1_db=0 fall=1

* WAVEFORMS
* The open-loop gain and the differential loop go to loop_gain.txt in the run's folder, for the datasheet.
set wr_singlescale
set wr_vecnames
wrdata loop_gain.txt gain_db loop_dm_db loop_dm_phase
.endc
.end
