* coqara conversion gain, LO leakage and power
.include ../spice/coqara.spice

.param f_rf=2.44g f_lo=2.34g a_rf=2.5m

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF AND LO SOURCES, 50 OHM
* The LO source's EMF is twice its available 316 mV peak (0 dBm into 50 ohm).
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
save v(xdut.rf_p) v(xdut.rf_n) v(load_p) v(load_n) v(rf_in) v(rf_src) v(vdd) i(vdd) v(if_p)
+ v(xdut.lo_p) v(xdut.lo_n) v({$core}gm_s1) v({$core}gm_s2)
* 50 ns of settling, then a 50 ns window that holds whole periods of RF, LO and IF. Against a 5 ps
* step, 10 ps moved the gain and both isolations by under 0.05 dB at every locked corner.
tran 10p 100n 0 10p

* POWER OVER THE WINDOW
* Vdd also feeds the reference source, so the supply current alone includes its branch.
meas tran ivdd avg i(vdd) from=50n to=100n
let power_mw = -ivdd * v(vdd)[0] * 1000
print power_mw

* IF OUTPUT DC LEVEL
meas tran if_dc_v avg v(if_p) from=50n to=100n

* VECTORS FOR THE FFT
let rf_p = v(xdut.rf_p)
let rf_n = v(xdut.rf_n)
let lo_p = v(xdut.lo_p)
let lo_n = v(xdut.lo_n)
let gm_s1 = v({$core}gm_s1)
let gm_s2 = v({$core}gm_s2)
write conversion.raw rf_p rf_n load_p load_n rf_in rf_src lo_p lo_n gm_s1 gm_s2
.endc
.end
