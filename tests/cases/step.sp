Supply step testbench with ideal sources
* Supply falls from 1.8 V to 1.7 V at 50 ns
v_dd vdd 0 pwl(0 1.8 50n 1.8 51n 1.7)

* IF tones of 2 mV at 237 MHz and 0.7 mV at 610 MHz, LO of 30 mV out of band
v_a load_p a sin(0 1m 237meg)
v_b a b sin(0 0.35m 610meg)
v_c b 0 sin(0 15m 2.34g)
b_load_n load_n 0 v = -v(load_p) + 0.2*v(vdd)

.control
set num_threads=1
tran 10p 260n 0 10p
write step.raw load_p load_n vdd
.endc
.end
