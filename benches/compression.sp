* coqara input 1 dB compression and signal-peak Vds margins
.include ../spice/coqara.spice

.param f_rf=2.44g f_lo=2.34g a_rf=2.5m

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF AND LO SOURCES, 50 OHM
Vrf rf_src 0 dc 0 sin(0 {a_rf} {f_rf})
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
let index = 0

* THRESHOLDS AT THE OPERATING POINT
* ngspice gives vdsat only at the operating point, so each margin is Vds less Vgs - Vth over
* time, with Vth (body effect included) taken from the operating point.
op
let vth_sink = @m.xdut.xbuf.xmsink_p.msky130_fd_pr__nfet_01v8[vth]
let vth_switch = @m.xdut.xcore.xquad.xmsw_1p.msky130_fd_pr__nfet_01v8[vth]
let vth_pair = abs(@m.xdut.xcore.xload.xmcc_p.msky130_fd_pr__pfet_01v8[vth])
set vth_sink = $&vth_sink
set vth_switch = $&vth_switch
set vth_pair = $&vth_pair

save v(xdut.rf_p) v(xdut.rf_n) v(load_p) v(load_n) v(if_p) v(if_n) v(xdut.nb_buf)
+ v(xdut.ifc_p) v(xdut.ifc_n) v(xdut.lo_p) v(xdut.lo_n) v(xdut.xcore.xload.gate_p) v(xdut.xcore.xload.gate_n)
foreach level 2.5m 8m 14m 20m 26m 32m 40m 50m 65m 85m
  let index = index + 1
  alterparam a_rf = $level
  reset
  tran 5p 250n 0 5p

  * MARGINS
  let sink_p = v(if_p) - v(xdut.nb_buf) + $vth_sink
  let sink_n = v(if_n) - v(xdut.nb_buf) + $vth_sink
  let switch_1p = v(xdut.ifc_p) - v(xdut.lo_p) + $vth_switch
  let switch_1n = v(xdut.ifc_n) - v(xdut.lo_n) + $vth_switch
  let switch_2p = v(xdut.ifc_n) - v(xdut.lo_p) + $vth_switch
  let switch_2n = v(xdut.ifc_p) - v(xdut.lo_n) + $vth_switch
  let load_pair_p = v(xdut.xcore.xload.gate_p) - v(xdut.ifc_p) + $vth_pair
  let load_pair_n = v(xdut.xcore.xload.gate_n) - v(xdut.ifc_n) + $vth_pair

  let rf_p = v(xdut.rf_p)
  let rf_n = v(xdut.rf_n)
  write compression_{$&index}.raw rf_p rf_n load_p load_n sink_p sink_n switch_1p switch_1n switch_2p switch_2n load_pair_p load_pair_n
end
.endc
.end
