.param vcmi=1.2 vcmo=1.1 ibias=20u
