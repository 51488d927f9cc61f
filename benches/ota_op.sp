main OTA operating point and saturation margins, outputs at vcmo and held apart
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
vshiftn inn outp {vcmi-vcmo}
vshiftp inp outn {vcmi-vcmo}

* OUTPUTS HELD APART
* As in ota_ac: outp at 1.35 V and outn at 0.85 V when the CMFB holds the common mode at vcmo.
.subckt apart outp outn vcmo vssa
vdd vdda 0 {vdd}
iref vdda ibias {ibias}
vaux1 iaux1 0 0.7
vaux2 iaux2 0 0.7
vincm incm 0 {vcmi}
xota incm incm outp outn outp outn vcmo ibias iaux1 iaux2 vdda vssa ota_hold
lhold outp hold 1g
vhold hold outn {1.35-0.85}
.ends apart
xapart apartp apartn vcmo vssa apart

* Device parameters are read from the schematic netlist, so this bench runs with --schematic only.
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
let supply_with_reference_ua = -i(vdd)*1e6
print supply_with_reference_ua
print v(xdut.xcore.tail) v(xdut.xcore.fp) v(xdut.xcore.np) v(outp) v(xdut.xcore.vbp) v(xdut.xcore.vbpc) v(ibias) v(xdut.xcore.vbnc) v(xdut.cmfb) v(xdut.cmref)
let min1_finger_gm_us = @m.xdut.xcore.xmin1_0.msky130_fd_pr__nfet_01v8[gm]*1e6
print min1_finger_gm_us

* FIRST FINGER OF EVERY DEVICE
foreach device min1 mtail mnk1 mns1 mb1 mb1k mb2 mb2k mb3 mbd mct1 mct2 mck1
  let id = abs(@m.xdut.xcore.x{$device}_0.msky130_fd_pr__nfet_01v8[id])*1e6
  let margin = (abs(@m.xdut.xcore.x{$device}_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.x{$device}_0.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  echo "{$device}_id_ua = $&id"
  echo "{$device}_margin_mv = $&margin"
end
foreach device mp1 mpc1 mpk1 mpb1 mpb1k mpb3 mpbd mpa1 mcd mcdk
  let id = abs(@m.xdut.xcore.x{$device}_0.msky130_fd_pr__pfet_01v8[id])*1e6
  let margin = (abs(@m.xdut.xcore.x{$device}_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.x{$device}_0.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  echo "{$device}_id_ua = $&id"
  echo "{$device}_margin_mv = $&margin"
end

* INPUT CAPACITANCE
* Gate capacitance of the four inp fingers with both overlaps, which the model reports apart from cgg.
let input_cap_ff = 0
foreach finger 0 1 2 3
  let input_cap_ff = input_cap_ff + 1e15*(@m.xdut.xcore.xmin1_{$finger}.msky130_fd_pr__nfet_01v8[cgg] + @m.xdut.xcore.xmin1_{$finger}.msky130_fd_pr__nfet_01v8[cgso] + @m.xdut.xcore.xmin1_{$finger}.msky130_fd_pr__nfet_01v8[cgdo])
end
echo "input_cap_ff = $&input_cap_ff"

* OUTPUT STACKS WITH THE OUTPUTS APART
* The names ending in 1 are on outp (1.35 V), those ending in 2 on outn (0.85 V).
print v(apartp) v(apartn) v(xapart.xota.xcore.fp) v(xapart.xota.xcore.fn) v(xapart.xota.xcore.np) v(xapart.xota.xcore.nn)
foreach device mnk1 mns1 mnk2 mns2
  let margin = (abs(@m.xapart.xota.xcore.x{$device}_0.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xapart.xota.xcore.x{$device}_0.msky130_fd_pr__nfet_01v8[vdsat]))*1000
  echo "apart_{$device}_margin_mv = $&margin"
end
foreach device mpk1 mp1 mpc1 mpk2 mp2 mpc2
  let margin = (abs(@m.xapart.xota.xcore.x{$device}_0.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xapart.xota.xcore.x{$device}_0.msky130_fd_pr__pfet_01v8[vdsat]))*1000
  echo "apart_{$device}_margin_mv = $&margin"
end
.endc
.end
