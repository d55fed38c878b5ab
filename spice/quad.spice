.subckt quad gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw vss

* SWITCHES
XMsw_1p ifc_p lo_p gm_s1 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=8 w=89.92 ad=13.0384 as=16.298 pd=92.24 ps=115.3 $ gm/ID 18 at 0.2 mA
XMsw_1n ifc_n lo_n gm_s1 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=8 w=89.92 ad=13.0384 as=16.298 pd=92.24 ps=115.3 $ gm/ID 18 at 0.2 mA
XMsw_2p ifc_n lo_p gm_s2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=8 w=89.92 ad=13.0384 as=16.298 pd=92.24 ps=115.3 $ gm/ID 18 at 0.2 mA
XMsw_2n ifc_p lo_n gm_s2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=8 w=89.92 ad=13.0384 as=16.298 pd=92.24 ps=115.3 $ gm/ID 18 at 0.2 mA

* CURRENT SOURCES
XMsrc_1 gm_s1 nb_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=9 w=49.95 ad=8.0475 as=8.0475 pd=58.4 ps=58.4 $ gm/ID 10 at 0.45 mA, 9 fingers of the nb_sw master, 0.4 mA when sized at 0.35 V of Vds, about 5 mV of offset sigma by hand
XMsrc_2 gm_s2 nb_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=9 w=49.95 ad=8.0475 as=8.0475 pd=58.4 ps=58.4 $ gm/ID 10 at 0.45 mA, 9 fingers of the nb_sw master

* KEEPERS
* Hold the common sources at vss when the mixer is disabled, where they would touch only off
* devices. 100 kohm loads the node by 10 uS against about 7 mS of switch conductance.
XRkeep_1 gm_s1 vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm
XRkeep_2 gm_s2 vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm
.ends quad
