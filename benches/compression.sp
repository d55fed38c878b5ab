* coqara input 1 dB compression, one RF level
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

* 50 ns of settling, then a 50 ns window that holds whole periods of every mixing product
tran 10p 100n 0 10p

let rf_p = v(xdut.rf_p)
let rf_n = v(xdut.rf_n)
write compression.raw rf_p rf_n load_p load_n
.endc
.end
