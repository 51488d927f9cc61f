* Behavioural stand-in for switch_tg, for the switch_ron bench tests.
* Each switch is a resistance from its first terminal to its second, and a capacitance from the
* first terminal to vssa. Both are base values, with up to two bumps that each hold within 10 mV
* of a node voltage and add to the base there.
.subckt switch_tg a b clk clkb c d vdda vssa
btg a b i = v(a,b)/({tg_r} + (abs(v(a,vssa)-{tg_at1}) < 0.01 ? {tg_bump1} : 0) + (abs(v(a,vssa)-{tg_at2}) < 0.01 ? {tg_bump2} : 0))
ctg a vssa c = '{tg_c} + (abs(v(a,vssa)-{tg_cat}) < 0.01 ? {tg_cbump} : 0)'
bnmos c d i = v(c,d)/({nmos_r} + (abs(v(c,vssa)-{nmos_at1}) < 0.01 ? {nmos_bump1} : 0) + (abs(v(c,vssa)-{nmos_at2}) < 0.01 ? {nmos_bump2} : 0))
cnmos c vssa {nmos_c}
.ends switch_tg
