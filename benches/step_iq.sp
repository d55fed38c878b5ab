* coqara_iq IF tone of each channel after a supply step with RF off
.include ../spice/coqara_iq.spice

.param f_rf=2.44g f_lo=2.34g a_rf=10m
.param t_step=100n
* Down by 100 mV, or up from the low end of the supply range
.param v_step={vdd < 1.7 ? 0.1 : -0.1}

* SUPPLY STEP WITH A 1 NS EDGE
Vdd vdd 0 pwl(0 {vdd} {t_step} {vdd} {t_step + 1n} {vdd + v_step})
Iref vdd iref 100u
Ven en 0 {vdd}

* RF BURST AND QUADRATURE LO
* The burst ends at the step, so the differential mode of both channels starts with energy in it.
Brf rf_src 0 v = {a_rf} * sin(6.283185307 * {f_rf} * time) * max(0, min(1, ({t_step} - time) / 1n))
Rrf rf_src rf_in 50
Vlo_i lo_i_src 0 dc 0 sin(0 0.632456 {f_lo} 0 0 0)
Rlo_i lo_i_src lo_i_in 50
Vlo_q lo_q_src 0 dc 0 sin(0 0.632456 {f_lo} 0 0 -90)
Rlo_q lo_q_src lo_q_in 50

Xdut rf_in lo_i_in lo_q_in if_i_p if_i_n if_q_p if_q_n iref en vdd 0 coqara_iq

* IF LOADS
Ccip if_i_p load_i_p 100n
Rlip load_i_p 0 1k
Clip load_i_p 0 1p
Ccin if_i_n load_i_n 100n
Rlin load_i_n 0 1k
Clin load_i_n 0 1p
Ccqp if_q_p load_q_p 100n
Rlqp load_q_p 0 1k
Clqp load_q_p 0 1p
Ccqn if_q_n load_q_n 100n
Rlqn load_q_n 0 1k
Clqn load_q_n 0 1p

.control
save v(load_i_p) v(load_i_n) v(load_q_p) v(load_q_n) v(vdd)
tran 10p 400n 0 10p
write step_iq.raw load_i_p load_i_n load_q_p load_q_n vdd
.endc
.end
