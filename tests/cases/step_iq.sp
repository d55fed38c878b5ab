Supply step testbench of the I/Q pair with ideal sources
* Supply falls from 1.8 V to 1.7 V at 50 ns
v_dd vdd 0 pwl(0 1.8 50n 1.8 51n 1.7)

* IF tones of 2 mV at 237 MHz on I and 3 mV at 410 MHz on Q, LO of 30 mV out of band on both
v_a load_i_p a sin(0 1m 237meg)
v_b a 0 sin(0 15m 2.34g)
b_load_i_n load_i_n 0 v = -v(load_i_p) + 0.2*v(vdd)
v_c load_q_p c sin(0 1.5m 410meg)
v_d c 0 sin(0 15m 2.34g)
b_load_q_n load_q_n 0 v = -v(load_q_p) + 0.2*v(vdd)

.control
set num_threads=1
tran 10p 260n 0 10p
write step_iq.raw load_i_p load_i_n load_q_p load_q_n vdd
.endc
.end
