* coqara two-tone third-order intermodulation
.include ../spice/coqara.spice

.param f_rf=2.44g f_rf2=2.45g f_lo=2.34g a_rf=3m

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF AND LO SOURCES, 50 OHM
* Both RF tones come from one 50 ohm source, a_rf the EMF of each.
Vrf rf_src rf_mid dc 0 sin(0 {a_rf} {f_rf})
Vrf2 rf_mid 0 dc 0 sin(0 {a_rf} {f_rf2})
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
save v(xdut.rf_p) v(xdut.rf_n) v(load_p) v(load_n) v(rf_src)

* 150 ns of settling, then a 100 ns window that holds whole periods of both tones, the LO and
* every IF product on the 10 MHz grid. The IF tones settle with a time constant of 20 to 25 ns,
* and their drift over the window leaks into the neighbouring bins, where the products fall. After
* 50 ns that leak is -60 dBc at ss_cold, after 150 ns -91 dBc. Against a 5 ps step, 10 ps moved
* the products by under 0.02 dB.
tran 10p 250n 0 10p

let rf_p = v(xdut.rf_p)
let rf_n = v(xdut.rf_n)
write two_tone.raw rf_p rf_n load_p load_n rf_src
.endc
.end
