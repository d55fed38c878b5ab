Conversion testbench of the I/Q pair with ideal multiplying mixers
.param q_gain=0.9
.param q_lag=88
.param leak_i=4m
.param leak_q=2m
.param spur_q=2m

* RF at the gates, 20 mV peak differential
b_rf_p rf_p 0 v = 10m*sin(6.283185307*2.44e9*time) + 1m*sin(6.283185307*12e9*time)
b_rf_n rf_n 0 v = -10m*sin(6.283185307*2.44e9*time) + 1m*sin(6.283185307*12e9*time)
v_lo_i lo_i 0 sin(0 1 2.34g 0 0 0)
v_lo_q lo_q 0 sin(0 1 2.34g 0 0 {-q_lag})

* IF OF EACH CHANNEL
* The I channel has a gain of 2 (6.02 dB). The Q channel has q_gain times that, and its outputs
* are crossed as in the pair, so that it lags I by 180 - q_lag degrees.
b_load_i_p load_i_p 0 v = 2*v(rf_p,rf_n)*v(lo_i) + {0.75*leak_i}*v(lo_i)
b_load_i_n load_i_n 0 v = -2*v(rf_p,rf_n)*v(lo_i) - {0.25*leak_i}*v(lo_i)
b_load_q_p load_q_p 0 v = {-2*q_gain}*v(rf_p,rf_n)*v(lo_q) + {0.75*leak_q}*v(lo_q)
b_load_q_n load_q_n 0 v = {2*q_gain}*v(rf_p,rf_n)*v(lo_q) - {0.25*leak_q}*v(lo_q)

* COMMON-MODE TONES ABOVE 10 GHZ
* 1 mV at 12 GHz on the RF gates, 4 mV at 17 GHz on the I LO gates and spur_q at 23 GHz on the Q
* LO gates. The differential tone at 17.5 GHz must not count.
b_lo_i_p lo_i_p 0 v = v(lo_i) + 4m*sin(6.283185307*17e9*time) + 5m*sin(6.283185307*17.5e9*time)
b_lo_i_n lo_i_n 0 v = -v(lo_i) + 4m*sin(6.283185307*17e9*time) - 5m*sin(6.283185307*17.5e9*time)
b_lo_q_p lo_q_p 0 v = v(lo_q) + {spur_q}*sin(6.283185307*23e9*time)
b_lo_q_n lo_q_n 0 v = -v(lo_q) + {spur_q}*sin(6.283185307*23e9*time)

* PORTS
* 1 mV of LO at the RF port, and 0.5 mV of LO at the idle Q port from a 0 dBm I source
b_rf_in rf_in 0 v = 10*v(rf_p,rf_n) + 1m*v(lo_i)
b_rf_src rf_src 0 v = 5m*sin(6.283185307*2.44e9*time)
v_lo_i_src lo_i_src 0 sin(0 0.632456 2.34g)
b_lo_q_in lo_q_in 0 v = 0.5m*v(lo_i)

.control
set num_threads=1
tran 4p 110n 0 4p
write conversion_iq.raw rf_p rf_n load_i_p load_i_n load_q_p load_q_n rf_in rf_src lo_i_p lo_i_n
+ lo_q_p lo_q_n
write lo_lo_iq.raw lo_i_src lo_q_in
.endc
.end
