* coqara model sweeps: band, LO power and blocker desense
.param f_rf=2.44g f_lo=2.34g a_rf=2.5m a_lo=0.632456 f_bl=2.48g a_bl=0

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF WITH A BLOCKER, LO, 50 OHM
Vrf rf_src rf_mid dc 0 sin(0 {a_rf} {f_rf})
Vbl rf_mid 0 dc 0 sin(0 {a_bl} {f_bl})
Rrf rf_src rf_in 50
Vlo lo_src 0 dc 0 sin(0 {a_lo} {f_lo})
Rlo lo_src lo_in 50

Xdut rf_in lo_in if_p if_n iref en vdd 0 coqara

* IF LOADS
Ccp if_p load_p 100n
Rlp load_p 0 1k
Clp load_p 0 1p
Ccn if_n load_n 100n
Rln load_n 0 1k
Cln load_n 0 1p
.end
