* coqara IF load boost with the quad in each static state, schematic sub-blocks of mixer_core
.include ../spice/balun_rf.spice
.include ../spice/bias_gen.spice
.include ../spice/gm_stage.spice
.include ../spice/quad.spice
.include ../spice/if_load.spice
.include ../spice/if_buffer.spice

* Each gate swings 0.38 V peak about vcm_lo in the conversion testbench at tt (0.76 V differential).
.param lo_peak=0.38

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF PORT TERMINATED
Rrf rf_in 0 50

* STATIC LO
Vlo_p lo_p_src vcm_lo dc {lo_peak}
Rlo_p lo_p_src lo_p 4.85
Vlo_n lo_n_src vcm_lo dc {-lo_peak}
Rlo_n lo_n_src lo_n 4.85

* MIXER WITH THE CORE OPENED
* mixer_core is opened into its sub-blocks and its two Cx lines, so the devices keep their
* schematic names after the core is extracted. The lines must equal mixer_core's, which the
* unit tests check.
Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
Xgm rf_p rf_n gm_p gm_n nb_gm vdd 0 gm_stage
Xquad gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw 0 quad
Xload ifc_p ifc_n pb_load vdd 0 if_load
XCx_p gm_p gm_s1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCx_n gm_n gm_s2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xbuf ifc_p ifc_n if_p if_n nb_buf vdd 0 if_buffer

* IF LOADS
Ccp if_p load_p 100n
Rlp load_p 0 1k
Clp load_p 0 1p
Ccn if_n load_n 100n
Rln load_n 0 1k
Cln load_n 0 1p

* DIFFERENTIAL TEST CURRENT
Iz ifc_n ifc_p dc 0 ac 1

.control
* INSTANCE PATHS
set load_resistor = @r.xload.xrl_p.x0.rbody
set load_pair = @m.xload.xmcc_p.msky130_fd_pr__pfet_01v8

let lo_peak = @vlo_p[dc]
save v(ifc_p) v(ifc_n) v(vdd) {$load_resistor}[i] {$load_pair}[id]
let state = 0
while state < 2
  if state = 1
    alter @vlo_p[dc] = -const.lo_peak
    alter @vlo_n[dc] = const.lo_peak
  end

  * LOAD AT DC
  * R_L0 = (vdd - ifc) / I_L, with I_L the resistor's and the pair's current into the node
  op
  let drop = v(vdd) - v(ifc_p)
  let current = abs({$load_resistor}[i]) + abs({$load_pair}[id])
  let rl0 = drop / current
  set rl0 = $&rl0

  * BOOST FROM THE REAL PART
  * k = 1 / (R_L0 Re Y) per side, so the node capacitance does not enter it
  ac dec 100 1meg 5g
  let zdiff = v(ifc_p) - v(ifc_n)
  let gside = real(2 / zdiff)
  meas ac g_if find gside at=100meg
  meas ac g_1ghz find gside at=1g
  let k_if = 1 / (g_if * $rl0)
  let k_1ghz = 1 / (g_1ghz * $rl0)
  print k_if k_1ghz
  let state = state + 1
end
.endc
.end
