.include gm_stage.spice
.include quad.spice
.include if_load.spice

.subckt mixer_core rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd vss
Xgm rf_p rf_n gm_p gm_n nb_gm vdd vss gm_stage
Xquad gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw vss quad
Xload ifc_p ifc_n pb_load vdd vss if_load

* COUPLING CAPACITORS
XCx_p gm_p gm_s1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, RF current share near 0.7
XCx_n gm_n gm_s2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
.ends mixer_core
