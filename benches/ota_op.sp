main OTA operating point and saturation margins, outputs at vcmo
vdd vdda 0 {vdd}
vss vssa 0 0
iref vdda ibias {ibias}
voutcm vcmo 0 {vcmo}
vaux1 iaux1 0 0.7
vaux2 iaux2 0 0.7
xdut inp inn outp outn cmsp cmsn vcmo ibias iaux1 iaux2 vdda vssa fc_ota
vsensep cmsp outp 0
vsensen cmsn outn 0

* LEVEL-SHIFTED FEEDBACK
vshift shift 0 {vcmi}
einn inn shift outp vcmo 1
einp inp shift outn vcmo 1

* Device parameters are read from the schematic netlist, so this bench runs with --schematic only.
.control
op
let supply_with_reference_ua = -i(vdd)*1e6
print supply_with_reference_ua
print v(xdut.tail) v(xdut.fp) v(xdut.np) v(outp) v(xdut.vbp) v(xdut.vbpc) v(ibias) v(xdut.vbnc) v(xdut.vcmfb)
let min1_finger_gm_us = @m.xdut.xmin1_0.msky130_fd_pr__nfet_01v8[gm]*1e6
print min1_finger_gm_us

* FIRST FINGER OF EVERY DEVICE
foreach device min1 mtail mnk1 mns1 mb1 mb1k mb2 mb2k mb3 mbd mc1 mc2 mct1
  let id = abs(@m.xdut.x{$device}_0.msky130_fd_pr__nfet_01v8[id])*1e6
  let vds = abs(@m.xdut.x{$device}_0.msky130_fd_pr__nfet_01v8[vds])
  let vdsat = abs(@m.xdut.x{$device}_0.msky130_fd_pr__nfet_01v8[vdsat])
  let margin = (vds - vdsat)*1000
  echo "{$device}_id_ua = $&id"
  echo "{$device}_margin_mv = $&margin"
end
foreach device mp1 mpc1 mpk1 mpb1 mpb1k mpb3 mpbd mpa1 mcd mcx
  let id = abs(@m.xdut.x{$device}_0.msky130_fd_pr__pfet_01v8[id])*1e6
  let vds = abs(@m.xdut.x{$device}_0.msky130_fd_pr__pfet_01v8[vds])
  let vdsat = abs(@m.xdut.x{$device}_0.msky130_fd_pr__pfet_01v8[vdsat])
  let margin = (vds - vdsat)*1000
  echo "{$device}_id_ua = $&id"
  echo "{$device}_margin_mv = $&margin"
end
.endc
.end
