Compression testbench of the I/Q pair with tanh-limited ideal mixers
* Peak differential RF at the gates is 2*v(amp). The Q channel limits at 1/1.4 of the I
* channel's level, with the same small-signal gain.
v_amp amp 0 dc 1m
b_rf_p rf_p 0 v = v(amp)*sin(2*pi*2.44e9*time)
b_rf_n rf_n 0 v = -v(amp)*sin(2*pi*2.44e9*time)
v_lo_i lo_i 0 sin(0 1 2.34g 0 0 0)
v_lo_q lo_q 0 sin(0 1 2.34g 0 0 -90)
b_load_i_p load_i_p 0 v = 0.2*tanh(10*v(rf_p,rf_n))*v(lo_i)
b_load_i_n load_i_n 0 v = -0.2*tanh(10*v(rf_p,rf_n))*v(lo_i)
b_load_q_p load_q_p 0 v = {-0.2/1.4}*tanh(14*v(rf_p,rf_n))*v(lo_q)
b_load_q_n load_q_n 0 v = {0.2/1.4}*tanh(14*v(rf_p,rf_n))*v(lo_q)

.control
set num_threads=1
let index = 1
foreach level 2.5m 15m 20m 25m 31m 36m 45m
  alter v_amp dc = $level
  tran 5p 110n 0 5p
  write compression_iq_{$&index}.raw rf_p rf_n load_i_p load_i_n load_q_p load_q_n
  let index = index + 1
end
.endc
.end
