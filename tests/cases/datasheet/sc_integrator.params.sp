* sc_integrator, written by hand for tests/test_datasheet.py
.param cs_cint=0.5
.param unit_w=11.835 unit_l=11.835 cc_units=1 cf_units=1
