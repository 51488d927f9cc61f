capacitance of one cap_mim_m3_1 unit at 1 MHz
.param mc_mm_switch=0 mc_pr_switch=0
.include {models}/r+c/{rc}.spice
.include {models}/r+c/{rc}__lin.spice
.include {models}/capacitors/sky130_fd_pr__model__cap_mim.model.spice

vdrive top 0 dc 0 ac 1
xunit top 0 sky130_fd_pr__cap_mim_m3_1 w={w} l={l}

.control
ac lin 1 1meg 1meg
let c_ff = -imag(i(vdrive))/(2*pi*1e6)*1e15
echo "c_ff = $&c_ff"
.endc
.end
