* coqara_iq gm-stage servo loop gain at nb_gm
.include ../spice/balun_rf.spice
.include ../spice/balun_lo.spice
.include ../spice/bias_gen.spice
.include ../spice/mixer_core_iq.spice

* The loop is broken where the replica's drain leaves the core for its PMOS diode in bias_gen.
* Copy v carries a series voltage source there and copy i a shunt current source, so the loop
* gain follows from both (R. D. Middlebrook, Measurement of loop gain in feedback systems,
* section on the double injection).
.subckt servo_loop iref en nb_bias nb_core vdd vss
Xbalun_rf rf_in vcm_rf rf_p rf_n vss balun_rf
Xbalun_lo_i lo_i_in ct_i lo_i_p lo_i_n vss balun_lo
Xbalun_lo_q lo_q_in ct_q lo_q_p lo_q_n vss balun_lo
Xbias iref en nb_bias nb_sw nb_buf pb_load vcm_rf vcm_lo vdd vss bias_gen
XRct_i vcm_lo ct_i vss sky130_fd_pr__res_high_po_0p69 l=4.2
XRct_q vcm_lo ct_q vss sky130_fd_pr__res_high_po_0p69 l=4.2
XCd_lo vcm_lo vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xcore rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ifc_i_p ifc_i_n ifc_q_p ifc_q_n nb_core nb_sw pb_load vdd vss mixer_core_iq
Rrf rf_in vss 50
Rlo_i lo_i_in vss 50
Rlo_q lo_q_in vss 50
.ends servo_loop

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Iref_v vdd iref_v 100u
Iref_i vdd iref_i 100u

* VOLTAGE INJECTION
Xv iref_v en bias_v core_v vdd 0 servo_loop
Vinj bias_v core_v dc 0 ac 1

* CURRENT INJECTION
Xi iref_i en bias_i core_i vdd 0 servo_loop
Vsense bias_i core_i dc 0
Iinj 0 bias_i dc 0 ac 1

* START-UP
* The replica carries 1/20 of one side of the stage, and nb_gm is the one place where a current
* leaves the drawn core, so the start-up is read there.
Iref_s vdd iref_s 100u
Ven_s en_s 0 pwl(0 0 20n 0 21n {vdd}) $ en rises at 20 ns, as the start-up measure below takes it
Xs iref_s en_s bias_s core_s vdd 0 servo_loop
Vreplica bias_s core_s dc 0

.control
ac dec 20 1k 10g

* LOOP GAIN
* Middlebrook's T = (Tv Ti - 1) / (Tv + Ti + 2), signed so that it is positive at DC.
let t_v = -v(core_v) / v(bias_v)
let i_core = i(vsense)
let t_i = -i_core / (1 - i_core)
let loop = -(t_v * t_i - 1) / (t_v + t_i + 2)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
meas ac crossing when loop_db=0 fall=1
meas ac phase_at_crossing find loop_deg at=crossing
let servo_dc_db = loop_db[0]
let servo_crossing_mhz = crossing / 1e6
let servo_pm_deg = 180 + phase_at_crossing
print servo_dc_db servo_crossing_mhz servo_pm_deg

* START-UP AFTER EN RISES
save i(vreplica)
tran 1n 2u 0 1n
let replica = i(vreplica)
meas tran replica_final avg replica from=1.8u to=2u
meas tran replica_peak max replica from=20n to=2u
let error = abs(replica / replica_final - 1)
meas tran t_last when error=0.02 fall=last
let servo_start_ns = (t_last - 20n) * 1e9
let servo_overshoot_pct = 100 * (replica_peak / replica_final - 1)
print servo_start_ns servo_overshoot_pct
.endc
.end
