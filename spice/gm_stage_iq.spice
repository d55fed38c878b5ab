.subckt gm_stage_iq rf_p rf_n gm_p gm_n nb_gm vdd vss

* NMOS TRANSCONDUCTORS
XMin_p gm_p rf_p vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=28 w=107.52 ad=15.5904 as=16.704 pd=115.64 ps=123.9 $ gm/ID 12.4 at 1.7 mA
XMin_n gm_n rf_n vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=28 w=107.52 ad=15.5904 as=16.704 pd=115.64 ps=123.9 $ gm/ID 12.4 at 1.7 mA

* PMOS TRANSCONDUCTORS
* pfet_01v8_lvt has no 0.15 um length, and at 0.35 um it is too slow for 2.4 GHz.
XMip_p gm_p pg_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=28 w=205.8 ad=29.841 as=31.9725 pd=213.92 ps=229.2 $ gm/ID 8.4 at 1.7 mA
XMip_n gm_n pg_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=28 w=205.8 ad=29.841 as=31.9725 pd=213.92 ps=229.2 $ gm/ID 8.4 at 1.7 mA
XCg_p pg_p rf_p sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF, ten times the PMOS gate's 0.2 pF
XCg_n pg_n rf_n sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
XRg_p pg_p cmfb vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kohm, R_g C_g near 5 MHz
XRg_n pg_n cmfb vss sky130_fd_pr__res_high_po_0p35 l=20 $ 20 kohm

* COMMON MODE
* The PMOS gates sit at the drains' midpoint, so for the common mode the PMOS are diodes and
* the stage current is set by the NMOS gates alone.
XRcm_p gm_p cmfb vss sky130_fd_pr__res_high_po_1p41 l=40 $ 9.5 kohm
XRcm_n gm_n cmfb vss sky130_fd_pr__res_high_po_1p41 l=40 $ 9.5 kohm

* REPLICA
* One finger of the NMOS pair at the gates' own DC, taken between the two RF gates. Its drain
* leaves the core on nb_gm for the PMOS half of the replica and the servo in bias_gen.
XMrep nb_gm rep_g vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=3.84 ad=1.1136 as=1.1136 pd=8.26 ps=8.26 $ 1/28 of XMin_p
XRrep_p rf_p rep_g vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm, no load on the RF gates
XRrep_n rf_n rep_g vss sky130_fd_pr__res_high_po_0p35 l=50 $ 50 kohm

* KEEPER
* Holds the drains at vdd when the mixer is disabled, where they would touch only off devices.
XRkeep_cm vdd cmfb vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, 9 uA when on
.ends gm_stage_iq
