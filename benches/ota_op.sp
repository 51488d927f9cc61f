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
let min1_id_ua = abs(@m.xdut.xmin1_0.msky130_fd_pr__nfet_01v8[id])*1e6
let min1_vds = abs(@m.xdut.xmin1_0.msky130_fd_pr__nfet_01v8[vds])
let min1_vdsat = abs(@m.xdut.xmin1_0.msky130_fd_pr__nfet_01v8[vdsat])
let min1_margin_mv = (min1_vds - min1_vdsat)*1000
print min1_id_ua min1_vds min1_vdsat min1_margin_mv
let min1_finger_gm_us = @m.xdut.xmin1_0.msky130_fd_pr__nfet_01v8[gm]*1e6
print min1_finger_gm_us
let mtail_id_ua = abs(@m.xdut.xmtail_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mtail_vds = abs(@m.xdut.xmtail_0.msky130_fd_pr__nfet_01v8[vds])
let mtail_vdsat = abs(@m.xdut.xmtail_0.msky130_fd_pr__nfet_01v8[vdsat])
let mtail_margin_mv = (mtail_vds - mtail_vdsat)*1000
print mtail_id_ua mtail_vds mtail_vdsat mtail_margin_mv
let mp1_id_ua = abs(@m.xdut.xmp1_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mp1_vds = abs(@m.xdut.xmp1_0.msky130_fd_pr__pfet_01v8[vds])
let mp1_vdsat = abs(@m.xdut.xmp1_0.msky130_fd_pr__pfet_01v8[vdsat])
let mp1_margin_mv = (mp1_vds - mp1_vdsat)*1000
print mp1_id_ua mp1_vds mp1_vdsat mp1_margin_mv
let mpc1_id_ua = abs(@m.xdut.xmpc1_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mpc1_vds = abs(@m.xdut.xmpc1_0.msky130_fd_pr__pfet_01v8[vds])
let mpc1_vdsat = abs(@m.xdut.xmpc1_0.msky130_fd_pr__pfet_01v8[vdsat])
let mpc1_margin_mv = (mpc1_vds - mpc1_vdsat)*1000
print mpc1_id_ua mpc1_vds mpc1_vdsat mpc1_margin_mv
let mpk1_id_ua = abs(@m.xdut.xmpk1_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mpk1_vds = abs(@m.xdut.xmpk1_0.msky130_fd_pr__pfet_01v8[vds])
let mpk1_vdsat = abs(@m.xdut.xmpk1_0.msky130_fd_pr__pfet_01v8[vdsat])
let mpk1_margin_mv = (mpk1_vds - mpk1_vdsat)*1000
print mpk1_id_ua mpk1_vds mpk1_vdsat mpk1_margin_mv
let mnk1_id_ua = abs(@m.xdut.xmnk1_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mnk1_vds = abs(@m.xdut.xmnk1_0.msky130_fd_pr__nfet_01v8[vds])
let mnk1_vdsat = abs(@m.xdut.xmnk1_0.msky130_fd_pr__nfet_01v8[vdsat])
let mnk1_margin_mv = (mnk1_vds - mnk1_vdsat)*1000
print mnk1_id_ua mnk1_vds mnk1_vdsat mnk1_margin_mv
let mns1_id_ua = abs(@m.xdut.xmns1_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mns1_vds = abs(@m.xdut.xmns1_0.msky130_fd_pr__nfet_01v8[vds])
let mns1_vdsat = abs(@m.xdut.xmns1_0.msky130_fd_pr__nfet_01v8[vdsat])
let mns1_margin_mv = (mns1_vds - mns1_vdsat)*1000
print mns1_id_ua mns1_vds mns1_vdsat mns1_margin_mv
let mb1_id_ua = abs(@m.xdut.xmb1_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mb1_vds = abs(@m.xdut.xmb1_0.msky130_fd_pr__nfet_01v8[vds])
let mb1_vdsat = abs(@m.xdut.xmb1_0.msky130_fd_pr__nfet_01v8[vdsat])
let mb1_margin_mv = (mb1_vds - mb1_vdsat)*1000
print mb1_id_ua mb1_vds mb1_vdsat mb1_margin_mv
let mb1k_id_ua = abs(@m.xdut.xmb1k_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mb1k_vds = abs(@m.xdut.xmb1k_0.msky130_fd_pr__nfet_01v8[vds])
let mb1k_vdsat = abs(@m.xdut.xmb1k_0.msky130_fd_pr__nfet_01v8[vdsat])
let mb1k_margin_mv = (mb1k_vds - mb1k_vdsat)*1000
print mb1k_id_ua mb1k_vds mb1k_vdsat mb1k_margin_mv
let mbd_id_ua = abs(@m.xdut.xmbd_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mbd_vds = abs(@m.xdut.xmbd_0.msky130_fd_pr__nfet_01v8[vds])
let mbd_vdsat = abs(@m.xdut.xmbd_0.msky130_fd_pr__nfet_01v8[vdsat])
let mbd_margin_mv = (mbd_vds - mbd_vdsat)*1000
print mbd_id_ua mbd_vds mbd_vdsat mbd_margin_mv
let mpb3_id_ua = abs(@m.xdut.xmpb3_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mpb3_vds = abs(@m.xdut.xmpb3_0.msky130_fd_pr__pfet_01v8[vds])
let mpb3_vdsat = abs(@m.xdut.xmpb3_0.msky130_fd_pr__pfet_01v8[vdsat])
let mpb3_margin_mv = (mpb3_vds - mpb3_vdsat)*1000
print mpb3_id_ua mpb3_vds mpb3_vdsat mpb3_margin_mv
let mpb1_id_ua = abs(@m.xdut.xmpb1_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mpb1_vds = abs(@m.xdut.xmpb1_0.msky130_fd_pr__pfet_01v8[vds])
let mpb1_vdsat = abs(@m.xdut.xmpb1_0.msky130_fd_pr__pfet_01v8[vdsat])
let mpb1_margin_mv = (mpb1_vds - mpb1_vdsat)*1000
print mpb1_id_ua mpb1_vds mpb1_vdsat mpb1_margin_mv
let mpb1k_id_ua = abs(@m.xdut.xmpb1k_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mpb1k_vds = abs(@m.xdut.xmpb1k_0.msky130_fd_pr__pfet_01v8[vds])
let mpb1k_vdsat = abs(@m.xdut.xmpb1k_0.msky130_fd_pr__pfet_01v8[vdsat])
let mpb1k_margin_mv = (mpb1k_vds - mpb1k_vdsat)*1000
print mpb1k_id_ua mpb1k_vds mpb1k_vdsat mpb1k_margin_mv
let mb2_id_ua = abs(@m.xdut.xmb2_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mb2_vds = abs(@m.xdut.xmb2_0.msky130_fd_pr__nfet_01v8[vds])
let mb2_vdsat = abs(@m.xdut.xmb2_0.msky130_fd_pr__nfet_01v8[vdsat])
let mb2_margin_mv = (mb2_vds - mb2_vdsat)*1000
print mb2_id_ua mb2_vds mb2_vdsat mb2_margin_mv
let mb2k_id_ua = abs(@m.xdut.xmb2k_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mb2k_vds = abs(@m.xdut.xmb2k_0.msky130_fd_pr__nfet_01v8[vds])
let mb2k_vdsat = abs(@m.xdut.xmb2k_0.msky130_fd_pr__nfet_01v8[vdsat])
let mb2k_margin_mv = (mb2k_vds - mb2k_vdsat)*1000
print mb2k_id_ua mb2k_vds mb2k_vdsat mb2k_margin_mv
let mpbd_id_ua = abs(@m.xdut.xmpbd_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mpbd_vds = abs(@m.xdut.xmpbd_0.msky130_fd_pr__pfet_01v8[vds])
let mpbd_vdsat = abs(@m.xdut.xmpbd_0.msky130_fd_pr__pfet_01v8[vdsat])
let mpbd_margin_mv = (mpbd_vds - mpbd_vdsat)*1000
print mpbd_id_ua mpbd_vds mpbd_vdsat mpbd_margin_mv
let mb3_id_ua = abs(@m.xdut.xmb3_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mb3_vds = abs(@m.xdut.xmb3_0.msky130_fd_pr__nfet_01v8[vds])
let mb3_vdsat = abs(@m.xdut.xmb3_0.msky130_fd_pr__nfet_01v8[vdsat])
let mb3_margin_mv = (mb3_vds - mb3_vdsat)*1000
print mb3_id_ua mb3_vds mb3_vdsat mb3_margin_mv
let mpa1_id_ua = abs(@m.xdut.xmpa1_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mpa1_vds = abs(@m.xdut.xmpa1_0.msky130_fd_pr__pfet_01v8[vds])
let mpa1_vdsat = abs(@m.xdut.xmpa1_0.msky130_fd_pr__pfet_01v8[vdsat])
let mpa1_margin_mv = (mpa1_vds - mpa1_vdsat)*1000
print mpa1_id_ua mpa1_vds mpa1_vdsat mpa1_margin_mv
let mc1_id_ua = abs(@m.xdut.xmc1_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mc1_vds = abs(@m.xdut.xmc1_0.msky130_fd_pr__nfet_01v8[vds])
let mc1_vdsat = abs(@m.xdut.xmc1_0.msky130_fd_pr__nfet_01v8[vdsat])
let mc1_margin_mv = (mc1_vds - mc1_vdsat)*1000
print mc1_id_ua mc1_vds mc1_vdsat mc1_margin_mv
let mc2_id_ua = abs(@m.xdut.xmc2_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mc2_vds = abs(@m.xdut.xmc2_0.msky130_fd_pr__nfet_01v8[vds])
let mc2_vdsat = abs(@m.xdut.xmc2_0.msky130_fd_pr__nfet_01v8[vdsat])
let mc2_margin_mv = (mc2_vds - mc2_vdsat)*1000
print mc2_id_ua mc2_vds mc2_vdsat mc2_margin_mv
let mct1_id_ua = abs(@m.xdut.xmct1_0.msky130_fd_pr__nfet_01v8[id])*1e6
let mct1_vds = abs(@m.xdut.xmct1_0.msky130_fd_pr__nfet_01v8[vds])
let mct1_vdsat = abs(@m.xdut.xmct1_0.msky130_fd_pr__nfet_01v8[vdsat])
let mct1_margin_mv = (mct1_vds - mct1_vdsat)*1000
print mct1_id_ua mct1_vds mct1_vdsat mct1_margin_mv
let mcd_id_ua = abs(@m.xdut.xmcd_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mcd_vds = abs(@m.xdut.xmcd_0.msky130_fd_pr__pfet_01v8[vds])
let mcd_vdsat = abs(@m.xdut.xmcd_0.msky130_fd_pr__pfet_01v8[vdsat])
let mcd_margin_mv = (mcd_vds - mcd_vdsat)*1000
print mcd_id_ua mcd_vds mcd_vdsat mcd_margin_mv
let mcx_id_ua = abs(@m.xdut.xmcx_0.msky130_fd_pr__pfet_01v8[id])*1e6
let mcx_vds = abs(@m.xdut.xmcx_0.msky130_fd_pr__pfet_01v8[vds])
let mcx_vdsat = abs(@m.xdut.xmcx_0.msky130_fd_pr__pfet_01v8[vdsat])
let mcx_margin_mv = (mcx_vds - mcx_vdsat)*1000
print mcx_id_ua mcx_vds mcx_vdsat mcx_margin_mv
.endc
.end
