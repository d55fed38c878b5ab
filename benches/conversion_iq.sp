* coqara_iq conversion gain of each channel, quadrature, LO leakage and power
.include ../spice/coqara_iq.spice

.param f_rf=2.44g f_lo=2.34g a_rf=2.5m

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF AND QUADRATURE LO SOURCES, 50 OHM
* Each LO source's EMF is twice its available 316 mV peak (0 dBm into 50 ohm), and the Q source
* runs 90 degrees behind the I source.
Vrf rf_src 0 dc 0 sin(0 {a_rf} {f_rf})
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
save v(xdut.rf_p) v(xdut.rf_n) v(load_i_p) v(load_i_n) v(load_q_p) v(load_q_n) v(rf_in) v(rf_src)
+ v(lo_i_in) v(lo_q_in) v(vdd) i(vdd)
+ v(xdut.lo_i_p) v(xdut.lo_i_n) v(xdut.lo_q_p) v(xdut.lo_q_n)
* 50 ns of settling, then a 50 ns window of whole RF, LO and IF periods, as in the single mixer
tran 10p 100n 0 10p

* POWER OVER THE WINDOW
meas tran ivdd avg i(vdd) from=50n to=100n
let power_mw = -ivdd * v(vdd)[0] * 1000
print power_mw

* VECTORS FOR THE FFT
let rf_p = v(xdut.rf_p)
let rf_n = v(xdut.rf_n)
let lo_i_p = v(xdut.lo_i_p)
let lo_i_n = v(xdut.lo_i_n)
let lo_q_p = v(xdut.lo_q_p)
let lo_q_n = v(xdut.lo_q_n)
write conversion_iq.raw rf_p rf_n load_i_p load_i_n load_q_p load_q_n rf_in rf_src lo_i_in lo_q_in
+ lo_i_p lo_i_n lo_q_p lo_q_n
.endc
.end
