* coqara bias start-up on a slow supply ramp with en tied high
.include ../spice/coqara.spice

.param t_ramp=1u

* SUPPLY RAMP
* en rises with the supply, so the constant-gm core must start on its own.
Vdd vdd 0 pwl(0 0 {t_ramp} {vdd})
Iref vdd iref 100u

* RF AND LO PORTS TERMINATED
Rrf rf_in 0 50
Rlo lo_in 0 50

Xdut rf_in lo_in if_p if_n iref vdd vdd 0 coqara

* IF LOADS
Ccp if_p load_p 100n
Rlp load_p 0 1k
Clp load_p 0 1p
Ccn if_n load_n 100n
Rln load_n 0 1k
Cln load_n 0 1p

.control
save v(vdd) @m.xdut.xbias.xmc_d.msky130_fd_pr__nfet_01v8[id]
tran 1n 1.5u 0 1n uic
meas tran core_current avg @m.xdut.xbias.xmc_d.msky130_fd_pr__nfet_01v8[id] from=1.4u to=1.5u
let core_current_ua = core_current * 1e6
print core_current_ua
.endc
.end
