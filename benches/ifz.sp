* coqara differential IF-node impedance with the quad in each static state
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
Vlo_p lo_p_src vcm_lo dc {lo_peak}
Rlo_p lo_p_src lo_p 4.85
Vlo_n lo_n_src vcm_lo dc {-lo_peak}
Rlo_n lo_n_src lo_n 4.85

Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
Xcore rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd 0 mixer_core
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
let lo_peak = @vlo_p[dc]
save v(ifc_p) v(ifc_n)
let state = 0
while state < 2
  if state = 1
    alter @vlo_p[dc] = -const.lo_peak
    alter @vlo_n[dc] = const.lo_peak
  end

  ac dec 100 1meg 5g
  let zdiff = v(ifc_p) - v(ifc_n)
  let zreal = real(zdiff)
  meas ac re_z_min_ohm min zreal
  let state = state + 1
end
.endc
.end
