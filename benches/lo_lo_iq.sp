* coqara_iq LO-to-LO isolation, I LO running and the Q source idle
.include ../spice/coqara_iq.spice

.param f_lo=2.34g

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* SOURCES, 50 OHM
* The I source runs at 0 dBm available. The Q source's EMF is zero and its 50 ohm stays, so lo_q_in
* carries what leaks across from the I side.
Rrf rf_in 0 50
Vlo_i lo_i_src 0 dc 0 sin(0 0.632456 {f_lo})
Rlo_i lo_i_src lo_i_in 50
Vlo_q lo_q_src 0 dc 0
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
save v(lo_i_src) v(lo_i_in) v(lo_q_in)
* 10 ns of settling, then 47 whole LO periods
tran 10p 30.09n 0 10p
write lo_lo_iq.raw lo_i_src lo_i_in lo_q_in
.endc
.end
