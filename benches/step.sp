* coqara IF tone after a supply step with RF off
.include ../spice/coqara.spice

.param f_rf=2.44g f_lo=2.34g a_rf=10m
.param t_step=100n
* Down by 100 mV, or up from the low end of the supply range
.param v_step={vdd < 1.7 ? 0.1 : -0.1}

* SUPPLY STEP WITH A 1 NS EDGE
Vdd vdd 0 pwl(0 {vdd} {t_step} {vdd} {t_step + 1n} {vdd + v_step})
Iref vdd iref 100u
Ven en 0 {vdd}

* RF BURST
* The burst ends at the step, so the differential mode starts with energy in it.
Brf rf_src 0 v = {a_rf} * sin(6.283185307 * {f_rf} * time) * max(0, min(1, ({t_step} - time) / 1n))
Rrf rf_src rf_in 50
Vlo lo_src 0 dc 0 sin(0 0.632456 {f_lo})
Rlo lo_src lo_in 50

Xdut rf_in lo_in if_p if_n iref en vdd 0 coqara

* IF LOADS
Ccp if_p load_p 100n
Rlp load_p 0 1k
Clp load_p 0 1p
Ccn if_n load_n 100n
Rln load_n 0 1k
Cln load_n 0 1p

.control
save v(load_p) v(load_n) v(vdd)
tran 10p 400n 0 10p
write step.raw load_p load_n vdd
.endc
.end
