* coqara RF current share into the quad, schematic sub-blocks of mixer_core
.include ../spice/balun_rf.spice
.include ../spice/balun_lo.spice
.include ../spice/bias_gen.spice
.include ../spice/gm_stage.spice
.include ../spice/quad.spice
.include ../spice/if_load.spice
.include ../spice/if_buffer.spice

.param f_rf=2.44g f_lo=2.34g a_rf=2.5m

* SUPPLY AND REFERENCE
* The bias network and the buffer hang from their own sensing sources, so the supply current
* splits by block.
Vdd vdd 0 {vdd}
Vdd_bias vdd vdd_bias 0
Vdd_buf vdd vdd_buf 0
Iref vdd_ref iref 100u
Vdd_ref vdd vdd_ref 0
Ven en 0 {vdd}

* RF AND LO SOURCES, 50 OHM
Vrf rf_src 0 dc 0 sin(0 {a_rf} {f_rf})
Rrf rf_src rf_in 50
Vlo lo_src 0 dc 0 sin(0 0.632456 {f_lo})
Rlo lo_src lo_in 50

* MIXER WITH THE CORE OPENED
* mixer_core is opened into its sub-blocks and its two Cx lines, so the devices keep their
* schematic names after the core is extracted. The lines must equal mixer_core's, which the
* unit tests check.
Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbalun_lo lo_in vcm_lo lo_p lo_n 0 balun_lo
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd_bias 0 bias_gen
Xgm rf_p rf_n gm_p gm_n nb_gm vdd 0 gm_stage
Xquad gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw 0 quad
Xload ifc_p ifc_n pb_load vdd 0 if_load
XCx_p gm_p gm_s1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCx_n gm_n gm_s2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xbuf ifc_p ifc_n if_p if_n nb_buf vdd_buf 0 if_buffer

* IF LOADS
Ccp if_p load_p 100n
Rlp load_p 0 1k
Clp load_p 0 1p
Ccn if_n load_n 100n
Rln load_n 0 1k
Cln load_n 0 1p

.control
* INSTANCE PATHS
set coupling = @c.xcx_p.c1
set gm_pair = @m.xgm.xmin_p.msky130_fd_pr__nfet_01v8
set gm_pmos = @m.xgm.xmip_p.msky130_fd_pr__pfet_01v8

* The gain of the schematic core comes from the same run, so the extraction loss is the
* conversion gain less this one at each corner.
* The share is taken from a transient with the LO running. An AC sweep with the quad frozen holds
* one switch fully on and reads it about 10% high (0.75 against 0.68 at tt).
* The NMOS and PMOS of one side both drive gm_p, so coqara.measure adds their drain currents as
* phasors for the stage's RF current. ngspice gives a PMOS id out of the drain, so i_pmos is
* negated to flow into it as i_gm does.
save {$coupling}[i] {$gm_pair}[id] {$gm_pmos}[id] v(rf_p) v(rf_n) v(load_p) v(load_n)
save i(vdd) i(vdd_bias) i(vdd_buf) i(vdd_ref) @m.xgm.xmip_n.msky130_fd_pr__pfet_01v8[id]
tran 10p 100n 0 10p

* SUPPLY BRANCHES OVER THE WINDOW
* The gm stage draws its current through the PMOS pair, and the quad through the load.
meas tran i_total avg i(vdd) from=50n to=100n
meas tran i_bias avg i(vdd_bias) from=50n to=100n
meas tran i_buffer avg i(vdd_buf) from=50n to=100n
meas tran i_reference avg i(vdd_ref) from=50n to=100n
meas tran i_pmos_p avg {$gm_pmos}[id] from=50n to=100n
meas tran i_pmos_n avg @m.xgm.xmip_n.msky130_fd_pr__pfet_01v8[id] from=50n to=100n
let supply_total_ma = -i_total * 1000
let supply_bias_ma = i_bias * 1000
let supply_buffer_ma = i_buffer * 1000
let supply_reference_ma = i_reference * 1000
let supply_gm_ma = (i_pmos_p + i_pmos_n) * 1000
let supply_load_ma = supply_total_ma - supply_bias_ma - supply_buffer_ma - supply_reference_ma - supply_gm_ma
print supply_total_ma supply_bias_ma supply_buffer_ma supply_reference_ma supply_gm_ma supply_load_ma

* VECTORS FOR THE FFT
let i_cx = {$coupling}[i]
let i_gm = {$gm_pair}[id]
let i_pmos = -{$gm_pmos}[id]
let rf_p = v(rf_p)
let rf_n = v(rf_n)
write share_schematic.raw i_cx i_gm i_pmos rf_p rf_n load_p load_n
.endc
.end
