* coqara noise figure estimate
.include ../spice/mixer_core.spice
.include ../spice/if_buffer.spice
.include ../spice/bias_gen.spice
.include ../spice/balun_rf.spice

.param lo_peak=0.3 lo_state=1

Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in 50 temp=16.85

Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
Xcore rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd 0 mixer_core
Xbuf ifc_p ifc_n if_p if_n nb_buf vdd 0 if_buffer

Vlo_p lo_wp vcm_lo dc {lo_peak*lo_state}
Rlo_p lo_wp lo_p 4.85
Vlo_n lo_wn vcm_lo dc {-lo_peak*lo_state}
Rlo_n lo_wn lo_n 4.85

Iinj ifc_n ifc_p dc 0 ac 0

Ccp if_p load_p 100n
Rlp load_p 0 1k
Clp load_p 0 1p
Ccn if_n load_n 100n
Rln load_n 0 1k
Cln load_n 0 1p

.control
op
print v(ifc_p) v(ifc_n) v(lo_p) v(lo_n) v(load_p) v(if_p) v(xcore.gm_s1) v(xcore.gm_s2)
noise v(ifc_p,ifc_n) Vrf lin 2 2.24g 2.44g
setplot noise1
print all
noise v(load_p,load_n) Vrf lin 1 100meg 100meg 1
print all
.endc
.end
