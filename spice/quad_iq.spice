.subckt quad_iq gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw vss

* SWITCHES
* Half the single quad's width at about half its current, so gm/ID and the LO drive stay as they are.
XMsw_1p ifc_p lo_p gm_s1 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=44.96 ad=6.5192 as=9.7788 pd=46.12 ps=69.18 $ gm/ID 18 at 0.1 mA
XMsw_1n ifc_n lo_n gm_s1 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=44.96 ad=6.5192 as=9.7788 pd=46.12 ps=69.18 $ gm/ID 18 at 0.1 mA
XMsw_2p ifc_n lo_p gm_s2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=44.96 ad=6.5192 as=9.7788 pd=46.12 ps=69.18 $ gm/ID 18 at 0.1 mA
XMsw_2n ifc_p lo_n gm_s2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=44.96 ad=6.5192 as=9.7788 pd=46.12 ps=69.18 $ gm/ID 18 at 0.1 mA

* CURRENT SOURCES
XMsrc_1 gm_s1 nb_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=4 w=22.2 ad=3.219 as=4.8285 pd=23.36 ps=35.04 $ 4 fingers of the nb_sw master, 0.18 mA at its 0.35 V of Vds
XMsrc_2 gm_s2 nb_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=4 w=22.2 ad=3.219 as=4.8285 pd=23.36 ps=35.04 $ 4 fingers of the nb_sw master, 0.18 mA at its 0.35 V of Vds

* KEEPERS
XRkeep_1 gm_s1 vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm
XRkeep_2 gm_s2 vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm
.ends quad_iq
