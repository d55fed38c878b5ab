.include balun_rf.spice
.include balun_lo.spice
.include mixer.spice

.subckt coqara rf_in lo_in if_p if_n iref en vdd vss
Xbalun_rf rf_in vcm_rf rf_p rf_n vss balun_rf
Xbalun_lo lo_in vcm_lo lo_p lo_n vss balun_lo
Xmixer rf_p rf_n lo_p lo_n vcm_rf vcm_lo if_p if_n iref en vdd vss mixer
.ends coqara
