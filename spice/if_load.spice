.subckt if_load ifc_p ifc_n pb_load vdd vss

* LOAD RESISTORS
XRl_p vdd ifc_p vss sky130_fd_pr__res_high_po_2p85 l=10.5 $ RL0/(1-a), 1.34 kohm
XRl_n vdd ifc_n vss sky130_fd_pr__res_high_po_2p85 l=10.5 $ RL0/(1-a), 1.34 kohm

* CROSS-COUPLED PAIR
XMcc_p ifc_p gate_p vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 nf=2 w=14.5 ad=2.1025 as=4.205 pd=15.08 ps=30.16 $ gm/ID 10 at 0.046 mA, 0.042 mA at its 0.5 V of Vsd, a = 0.105
XMcc_n ifc_n gate_n vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 nf=2 w=14.5 ad=2.1025 as=4.205 pd=15.08 ps=30.16 $ gm/ID 10 at 0.046 mA, 0.042 mA at its 0.5 V of Vsd, a = 0.105
XCc_p ifc_n gate_p sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.3 pF, R_B C_C 8 ns
XCc_n ifc_p gate_n sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25 $ 0.3 pF
XRb_p gate_p pb_load vss sky130_fd_pr__res_high_po_0p69 l=56.1 $ R_B 27 kohm
XRb_n gate_n pb_load vss sky130_fd_pr__res_high_po_0p69 l=56.1 $ R_B 27 kohm
.ends if_load
