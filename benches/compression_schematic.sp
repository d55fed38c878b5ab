* coqara signal-peak Vds margins at input 1 dB compression, schematic sub-blocks of mixer_core
.include ../spice/balun_rf.spice
.include ../spice/balun_lo.spice
.include ../spice/bias_gen.spice
.include ../spice/gm_stage.spice
.include ../spice/quad.spice
.include ../spice/if_load.spice
.include ../spice/if_buffer.spice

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

* MIXER WITH THE CORE OPENED
* mixer_core is opened into its sub-blocks and its two Cx lines, so the devices keep their
* schematic names after the core is extracted. The lines must equal mixer_core's, which the
* unit tests check.
Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbalun_lo lo_in vcm_lo lo_p lo_n 0 balun_lo
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
Xgm rf_p rf_n gm_p gm_n nb_gm vdd 0 gm_stage
Xquad gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw 0 quad
Xload ifc_p ifc_n pb_load vdd 0 if_load
XCx_p gm_p gm_s1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCx_n gm_n gm_s2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xbuf ifc_p ifc_n if_p if_n nb_buf vdd 0 if_buffer

* SINK COPY
* The drawn buffer has no device to read a threshold from, so one finger of a sink sits here at
* the sinks' operating point, copied from nb_buf and if_p.
Esink_d sink_d 0 if_p 0 1
Esink_g sink_g 0 nb_buf 0 1
XMsink_copy sink_d sink_g 0 0 sky130_fd_pr__nfet_01v8 l=0.25 nf=1 w=9.36 ad=2.7144 as=2.7144 pd=19.3 ps=19.3

* IF LOADS
Ccp if_p load_p 100n
Rlp load_p 0 1k
Clp load_p 0 1p
Ccn if_n load_n 100n
Rln load_n 0 1k
Cln load_n 0 1p

.control
* INSTANCE PATHS
set gm_pair = @m.xgm.xmin_p.msky130_fd_pr__nfet_01v8
set gm_pmos = @m.xgm.xmip_p.msky130_fd_pr__pfet_01v8
set switch = @m.xquad.xmsw_1p.msky130_fd_pr__nfet_01v8
set load_pair = @m.xload.xmcc_p.msky130_fd_pr__pfet_01v8
set sink = @m.xmsink_copy.msky130_fd_pr__nfet_01v8
set load_pair_gate_p = xload.gate_p
set load_pair_gate_n = xload.gate_n
set gm_pmos_gate_p = xgm.pg_p
set gm_pmos_gate_n = xgm.pg_n

let index = 0

* THRESHOLDS AT THE OPERATING POINT
* ngspice gives vdsat only at the operating point, so each margin is Vds less Vgs - Vth over
* time, with Vth (body effect included) taken from the operating point. The gm pair's sources sit
* on vss and the PMOS sources on vdd, so Vds less Vgs is the drain less the gate for both.
op
let vth_gm_pair = {$gm_pair}[vth]
let vth_gm_pmos = abs({$gm_pmos}[vth])
let vth_switch = {$switch}[vth]
let vth_load_pair = abs({$load_pair}[vth])
let vth_sink = {$sink}[vth]
set vth_gm_pair = $&vth_gm_pair
set vth_gm_pmos = $&vth_gm_pmos
set vth_switch = $&vth_switch
set vth_load_pair = $&vth_load_pair
set vth_sink = $&vth_sink

save v(rf_p) v(rf_n) v(gm_p) v(gm_n) v(lo_p) v(lo_n) v(ifc_p) v(ifc_n)
+ v({$load_pair_gate_p}) v({$load_pair_gate_n}) v(if_p) v(if_n) v(nb_buf) v(load_p) v(load_n)
+ v({$gm_pmos_gate_p}) v({$gm_pmos_gate_n})
foreach level 2.5m 14m 20m 26m 32m 40m
  let index = index + 1
  alterparam a_rf = $level
  reset

  * 50 ns of settling, then a 50 ns window that holds whole periods of every mixing product.
  * Against 150 ns and 100 ns this moved gain and p1db of the first-cut schematic by 0.005 dB and
  * 0.01 mV at tt, and lowered them by 0.02 dB and 0.18 mV at ss_cold.
  tran 10p 100n 0 10p

  * MARGINS
  let gm_pair_p = v(gm_p) - v(rf_p) + $vth_gm_pair
  let gm_pair_n = v(gm_n) - v(rf_n) + $vth_gm_pair
  let gm_pmos_p = v({$gm_pmos_gate_p}) - v(gm_p) + $vth_gm_pmos
  let gm_pmos_n = v({$gm_pmos_gate_n}) - v(gm_n) + $vth_gm_pmos
  let switch_1p = v(ifc_p) - v(lo_p) + $vth_switch
  let switch_1n = v(ifc_n) - v(lo_n) + $vth_switch
  let switch_2p = v(ifc_n) - v(lo_p) + $vth_switch
  let switch_2n = v(ifc_p) - v(lo_n) + $vth_switch
  let load_pair_p = v({$load_pair_gate_p}) - v(ifc_p) + $vth_load_pair
  let load_pair_n = v({$load_pair_gate_n}) - v(ifc_n) + $vth_load_pair
  let sink_p = v(if_p) - v(nb_buf) + $vth_sink
  let sink_n = v(if_n) - v(nb_buf) + $vth_sink

  write compression_schematic_{$&index}.raw rf_p rf_n load_p load_n gm_pair_p gm_pair_n
  + gm_pmos_p gm_pmos_n switch_1p switch_1n switch_2p switch_2n load_pair_p load_pair_n sink_p sink_n
end
.endc
.end
