Conversion testbench with an ideal multiplying mixer
.param lo_sign=1

* RF at the gates, 20 mV peak differential
v_rf_p rf_p 0 sin(0 10m 2.44g)
v_rf_n rf_n 0 sin(0 -10m 2.44g)
v_lo lo 0 sin(0 1 2.34g)

* IF of 40 mV peak differential, so the gain is 2 (6.02 dB)
b_load_p load_p 0 v = {2*lo_sign}*v(rf_p,rf_n)*v(lo) + 3m*v(lo)
b_load_n load_n 0 v = {-2*lo_sign}*v(rf_p,rf_n)*v(lo) - 1m*v(lo)

* LO of 1 mV at the RF port
b_rf_in rf_in 0 v = 10*v(rf_p,rf_n) + 1m*v(lo)

* RF share of 2*pi*f*C*R = 1.5331
r_gm rf_p 0 1k
c_cx rf_p 0 0.1p

v_edge edge 0 pulse(0 1 3.3n 7p 11p 1.9n 5.3n)
r_edge edge 0 1k

.control
set num_threads=1
save rf_p rf_n lo load_p load_n rf_in @r_gm[i] @c_cx[i]
tran 4p 110n 0 4p
write conversion.raw rf_p rf_n load_p load_n rf_in
write share_schematic.raw @c_cx[i] @r_gm[i] rf_p rf_n load_p load_n
let i_cx = @c_cx[i]
let i_gm = @r_gm[i]
write named/share_schematic.raw i_cx i_gm rf_p rf_n load_p load_n
.endc
.end
