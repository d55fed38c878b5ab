.subckt if_load_iq ifc_p ifc_n pb_load vdd vss

* LOAD RESISTORS
* Twice the single load's RL at about half its current, so I_L RL0 and the headroom stay.
XRl_p vdd ifc_p vss sky130_fd_pr__res_high_po_2p85 l=21 $ RL0/(1-a), 2.68 kohm
XRl_n vdd ifc_n vss sky130_fd_pr__res_high_po_2p85 l=21 $ RL0/(1-a), 2.68 kohm

* CROSS-COUPLED PAIR
XMcc_p ifc_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 nf=2 w=9 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ one unit of the pb_load group
XMcc_n ifc_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 nf=2 w=9 ad=1.305 as=2.61 pd=9.58 ps=19.16 $ one unit of the pb_load group
XCc_p ifc_n gate_p sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.3 pF, R_B C_C 8 ns
XCc_n ifc_p gate_n sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.3 pF
XRb_p gate_p pb_load vss sky130_fd_pr__res_high_po_0p69 l=56.1 $ R_B 27 kohm
XRb_n gate_n pb_load vss sky130_fd_pr__res_high_po_0p69 l=56.1 $ R_B 27 kohm
.ends if_load_iq
