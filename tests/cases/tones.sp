Known tones on a non-uniform time grid
* 37 mV at 100 MHz, 60 mV at 2.34 GHz and 45 mV at 2.44 GHz, summed in series
v_if a n1 sin(0 37m 100meg)
v_lo n1 n2 sin(0 60m 2.34g)
v_rf n2 0 sin(0 45m 2.44g)

* Odd pulse edges add breakpoints, so the solver steps unevenly
v_edge edge 0 pulse(0 1 3.3n 7p 11p 1.9n 5.3n)
r_edge edge 0 1k

.control
set num_threads=1
tran 4p 110n 0 4p
write tones.raw v(a) v(edge)
set filetype=ascii
write tones_ascii.raw v(a) v(edge)
.endc
.end
