* coqara disabled operating point and start-up after enable
.include ../spice/coqara.spice

.param t_en=20n

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 pwl(0 0 {t_en} 0 {t_en + 1n} {vdd})

* RF AND LO PORTS TERMINATED
Rrf rf_in 0 50
Rlo lo_in 0 50

Xdut rf_in lo_in if_p if_n iref en vdd 0 coqara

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
* DISABLED, TWO GMIN VALUES
* A node held only by leakage moves with gmin, so the largest move over a tenfold change is the figure.
option gmin=1e-12
op
let held = vector(17)
let held[0] = v(xdut.xmixer.nb_gm)
let held[1] = v(xdut.xmixer.nb_sw)
let held[2] = v(xdut.xmixer.nb_buf)
let held[3] = v(xdut.xmixer.pb_load)
let held[4] = v(xdut.vcm_rf)
let held[5] = v(xdut.vcm_lo)
let held[6] = v({$core}gm_s1)
let held[7] = v({$core}gm_s2)
let held[8] = v({$core}gm_p)
let held[9] = v(xdut.xmixer.ifc_p)
let held[10] = v({$bias}rd)
let held[11] = v({$bias}rep_lo)
let held[12] = v({$buffer}gate_p)
let held[13] = v({$bias}nb_c)
let held[14] = v({$bias}pc)
let held[15] = v({$bias}su)
let held[16] = v({$bias}rs)
* The bench's reference is still sunk to vss, so its 100 uA is left out.
let off_current_ua = (-i(vdd) - 100u) * 1e6
print off_current_ua
option gmin=1e-11
op
let moved = vector(17)
let moved[0] = v(xdut.xmixer.nb_gm)
let moved[1] = v(xdut.xmixer.nb_sw)
let moved[2] = v(xdut.xmixer.nb_buf)
let moved[3] = v(xdut.xmixer.pb_load)
let moved[4] = v(xdut.vcm_rf)
let moved[5] = v(xdut.vcm_lo)
let moved[6] = v({$core}gm_s1)
let moved[7] = v({$core}gm_s2)
let moved[8] = v({$core}gm_p)
let moved[9] = v(xdut.xmixer.ifc_p)
let moved[10] = v({$bias}rd)
let moved[11] = v({$bias}rep_lo)
let moved[12] = v({$buffer}gate_p)
let moved[13] = v({$bias}nb_c)
let moved[14] = v({$bias}pc)
let moved[15] = v({$bias}su)
let moved[16] = v({$bias}rs)
let off_shift_mv = 1000 * vecmax(abs(moved - op1.held))
print off_shift_mv
option gmin=1e-12

* START-UP
* core_on_ua is the constant-gm core's current at the end of the run, 180 to 200 ns after en
* rises. The IF output is not read: its DC level follows the gm-stage servo and then the 100 us
* time constant of the IF load's coupling capacitor into 1 kohm, far longer than this run.
save v({$bias}rs) v(rs_copy)
tran 20p 220n
meas tran rs_drop avg v({$bias}rs) from=200n to=220n
meas tran copy_drop avg v(rs_copy) from=200n to=220n
let core_on_ua = 60 * rs_drop / copy_drop
print core_on_ua
.endc
.end
