.subckt quad_iq gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw vss

* SWITCHES
* Half the single quad's width at about half its current, so gm/ID and the LO drive stay as they are.
XMsw_1p ifc_p lo_p gm_s1 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=44.96 ad=6.5192 as=9.7788 pd=46.12 ps=69.18 $ gm/ID 18 at 0.1 mA
XMsw_1n ifc_n lo_n gm_s1 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=44.96 ad=6.5192 as=9.7788 pd=46.12 ps=69.18 $ gm/ID 18 at 0.1 mA
XMsw_2p ifc_n lo_p gm_s2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=44.96 ad=6.5192 as=9.7788 pd=46.12 ps=69.18 $ gm/ID 18 at 0.1 mA
XMsw_2n ifc_p lo_n gm_s2 vss sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=44.96 ad=6.5192 as=9.7788 pd=46.12 ps=69.18 $ gm/ID 18 at 0.1 mA

* CURRENT SOURCES
* L = 0.7 um for matching, at the W/L that carries what four L = 0.5 um fingers of the nb_sw
* master would at tt. The longer channel has a lower threshold, so the current is 4% higher at
* ss_cold and 3% lower at ff_hot. A master of this density beside XMd_sw would take about half of
* the 0.05 mA on nb_sw and push the sources towards weak inversion, which costs more matching than
* the area gives.
XMsrc_1 gm_s1 nb_sw vss vss sky130_fd_pr__nfet_01v8 l=0.7 nf=4 w=25.52 ad=3.7004 as=5.5506 pd=26.68 ps=40.02 $ gm/ID 9.2 at 0.187 mA when sized at 0.35 V of Vds
XMsrc_2 gm_s2 nb_sw vss vss sky130_fd_pr__nfet_01v8 l=0.7 nf=4 w=25.52 ad=3.7004 as=5.5506 pd=26.68 ps=40.02 $ gm/ID 9.2 at 0.187 mA when sized at 0.35 V of Vds

* KEEPERS
XRkeep_1 gm_s1 vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm
XRkeep_2 gm_s2 vss vss sky130_fd_pr__res_high_po_0p35 l=100 $ 100 kohm
.ends quad_iq
