.subckt balun_lo in ct out_p out_n vss

* WINDINGS
* Q of 10 at 2.34 GHz in each winding, coupling 0.8, 1:2 turns with a centre tap.
Lpri in pri_r 3.3n
Rpri pri_r vss 4.85
Lsec_p out_p sec_p 3.3n
Rsec_p sec_p ct 4.85
Lsec_n ct sec_n 3.3n
Rsec_n sec_n out_n 4.85
Kpp Lpri Lsec_p 0.8
Kpn Lpri Lsec_n 0.8
Ksec Lsec_p Lsec_n 0.8
.ends balun_lo
