* coqara RF input match and transfer to the gates
.include ../spice/coqara.spice

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF SOURCE, 50 OHM, AND THE LO AT REST
* The RF source's EMF is 1 V, so its available voltage is 0.5 V.
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in 50
Vlo lo_src 0 dc 0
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
save v(xdut.rf_p) v(xdut.rf_n) v(rf_in) v(rf_src)
ac lin 31 2.3g 2.6g

let gate = v(xdut.rf_p) - v(xdut.rf_n)
let input = (v(rf_src) - v(rf_in)) / 50
let zin = v(rf_in) / input
let transfer = gate / (v(rf_src) / 2)
let reflection = (zin - 50) / (zin + 50)
write rf_input.raw gate rf_in rf_src zin transfer reflection
.endc
.end
