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

* COPY OF RS
* The drawn bias network has no device to read a current from, so the core's current is the drop
* across Rs over this copy's drop at a known current.
Irs_copy 0 rs_copy 60u
XRs_copy rs_copy 0 0 sky130_fd_pr__res_high_po_2p85 l=7

.control
save v(vdd) v({$bias}rs) v(rs_copy)
tran 1n 1.5u 0 1n uic
meas tran rs_drop avg v({$bias}rs) from=1.4u to=1.5u
meas tran copy_drop avg v(rs_copy) from=1.4u to=1.5u
let core_current_ua = 60 * rs_drop / copy_drop
print core_current_ua
.endc
.end
