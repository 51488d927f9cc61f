include = "signoff/sc_integrator.limits.toml"

[[cell]]
name = "fc_ota"
layout = "build/gds/fc_ota.gds"
ports = "inp inn outp outn cmfb cmref ibias iaux1 iaux2 vdda vssa"

[[cell]]
name = "aux_ota"
layout = "build/gds/aux_ota.gds"
ports = "inp inn out ibias vdda vssa"

[[cell]]
name = "sc_integrator"
layout = "build/gds/sc_integrator.gds"
ports = "inp inn outp outn loadp loadn vcmi vcmo rst rstb ibias p1 p1b p2 p2b p2sca p2scab p2pc p2pcb p1e p1eb vdda vssa"

[[bench]]
name = "integrator_step"
deck = "benches/integrator_step.sp"

# No cell: the bench's other row names sc_integrator.
[[spec]]
name = "window_output_common_mode"
figure = "integrator_step.window_cm_error_mv"
max = 20
unit = "mV"
about = "output common mode in the window"
at = {temp = [-40, 27, 125]}
