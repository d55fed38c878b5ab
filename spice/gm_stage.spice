.subckt gm_stage rf_p rf_n gm_p gm_n nb_gm vdd vss

* INPUT PAIR
XMin_p gm_p rf_p tail vss sky130_fd_pr__nfet_01v8 l=0.15 nf=20 w=76.8 ad=11.136 as=12.2496 pd=82.6 ps=90.86 $ gm/ID 11.5 at 1.5 mA
XMin_n gm_n rf_n tail vss sky130_fd_pr__nfet_01v8 l=0.15 nf=20 w=76.8 ad=11.136 as=12.2496 pd=82.6 ps=90.86 $ gm/ID 11.5 at 1.5 mA

* TAIL
XMtail tail nb_gm vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=66 w=366.3 ad=53.1135 as=54.723 pd=385.44 ps=397.12 $ gm/ID 10 at 3.3 mA, 66 fingers of the nb_gm master, 3.2 mA at tt at its 0.31 V of Vds

* KEEPERS
* Hold the tail at vss and the drains at vdd when the mixer is disabled, where these nodes
* would touch only off devices.
XRkeep tail vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, 2.9 uA when on
XRkeep_cm vdd cmfb vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm, 9 uA when on

* DRAIN LOADS
* The gates sit at the drains' midpoint, so the loads are diodes for the common mode and current
* sources for the signal, which leaves the RF current to the coupling capacitors.
XMload_p gm_p cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 nf=16 w=162.08 ad=23.5016 as=26.4393 pd=166.72 ps=187.56 $ low threshold, Vsg 0.82 V at ss_cold keeps the drains at 0.8 V
XMload_n gm_n cmfb vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 nf=16 w=162.08 ad=23.5016 as=26.4393 pd=166.72 ps=187.56 $ low threshold
XRcm_p gm_p cmfb vss sky130_fd_pr__res_high_po_1p41 l=40 $ 9.5 kohm, a light load beside the quad input
XRcm_n gm_n cmfb vss sky130_fd_pr__res_high_po_1p41 l=40 $ 9.5 kohm
.ends gm_stage
