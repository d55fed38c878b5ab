* coqara IF output offset with the LO held in each static state
.include ../spice/balun_rf.spice
.include ../spice/bias_gen.spice
.include ../spice/mixer_core.spice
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
* The LO balun shorts DC across its secondary, so the static states are driven by two floating
* sources from vcm_lo, each through one secondary winding's resistance.
Vlo_p lo_p_src vcm_lo dc {lo_peak}
Rlo_p lo_p_src lo_p 4.85
Vlo_n lo_n_src vcm_lo dc {-lo_peak}
Rlo_n lo_n_src lo_n 4.85

Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
Xcore rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd 0 mixer_core
Xbuf ifc_p ifc_n if_p if_n nb_buf vdd 0 if_buffer

.control
let lo_peak = @vlo_p[dc]
op
let offset_lo_high_mv = (v(if_p) - v(if_n)) * 1000
print offset_lo_high_mv

alter @vlo_p[dc] = -lo_peak
alter @vlo_n[dc] = lo_peak
op
let offset_lo_low_mv = (v(if_p) - v(if_n)) * 1000
print offset_lo_low_mv
.endc
.end
