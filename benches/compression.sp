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
save v(xdut.rf_p) v(xdut.rf_n) v(load_p) v(load_n)
+ @m.xdut.xbuf.xmsink_p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xmsink_p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xbuf.xmsink_n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xbuf.xmsink_n.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xmsw_1p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xmsw_1p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xmsw_1n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xmsw_1n.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xmsw_2p.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xmsw_2p.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xquad.xmsw_2n.msky130_fd_pr__nfet_01v8[vds] @m.xdut.xcore.xquad.xmsw_2n.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xdut.xcore.xload.xmcc_p.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xload.xmcc_p.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xdut.xcore.xload.xmcc_n.msky130_fd_pr__pfet_01v8[vds] @m.xdut.xcore.xload.xmcc_n.msky130_fd_pr__pfet_01v8[vdsat]
let index = 0
foreach level 2.5m 8m 14m 20m 26m 32m 40m 50m
  let index = index + 1
  alterparam a_rf = $level
  reset
  tran 5p 250n 0 5p

  * MARGINS, VDS LESS VDSAT
  let sink_p = @m.xdut.xbuf.xmsink_p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuf.xmsink_p.msky130_fd_pr__nfet_01v8[vdsat]
  let sink_n = @m.xdut.xbuf.xmsink_n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbuf.xmsink_n.msky130_fd_pr__nfet_01v8[vdsat]
  let switch_1p = @m.xdut.xcore.xquad.xmsw_1p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xmsw_1p.msky130_fd_pr__nfet_01v8[vdsat]
  let switch_1n = @m.xdut.xcore.xquad.xmsw_1n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xmsw_1n.msky130_fd_pr__nfet_01v8[vdsat]
  let switch_2p = @m.xdut.xcore.xquad.xmsw_2p.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xmsw_2p.msky130_fd_pr__nfet_01v8[vdsat]
  let switch_2n = @m.xdut.xcore.xquad.xmsw_2n.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xquad.xmsw_2n.msky130_fd_pr__nfet_01v8[vdsat]
  let load_pair_p = abs(@m.xdut.xcore.xload.xmcc_p.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xload.xmcc_p.msky130_fd_pr__pfet_01v8[vdsat])
  let load_pair_n = abs(@m.xdut.xcore.xload.xmcc_n.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xload.xmcc_n.msky130_fd_pr__pfet_01v8[vdsat])

  let rf_p = v(xdut.rf_p)
  let rf_n = v(xdut.rf_n)
  write compression_$&index.raw rf_p rf_n load_p load_n sink_p sink_n switch_1p switch_1n switch_2p switch_2n load_pair_p load_pair_n
end
.endc
.end
