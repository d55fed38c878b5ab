.subckt bias_gen iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd vss

* REFERENCE
XMref iref iref vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=2 w=11.1 ad=1.6095 as=3.219 pd=11.68 ps=23.36 $ gm/ID 10 at 0.1 mA
XMref_q pbias iref vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=2 w=11.1 ad=1.6095 as=3.219 pd=11.68 ps=23.36 $ gm/ID 10 at 0.1 mA

* CONSTANT-GM CORE
* A beta multiplier on res_high_po_2p85, the width of RL, so the gm of a device at the core's
* density goes as 1/R. The gm pair and ML are fed from it, so gm RL and gmL RL0 hold over process
* and temperature where a fixed reference current let them fall by 6 dB from cold to hot. Long
* devices keep the current within 5% over the supply range.
* The NMOS are drawn in fingers of 12.37 um (XMr_sink 9.7 um) and the PMOS in fingers of
* 21.46 um, so that XMc_l, XMr_sink and XMs_tail share the pairs' common-centroid rows.
XMc_d nb_c nb_c vss vss sky130_fd_pr__nfet_01v8 l=1 nf=2 w=24.74 ad=3.5873 as=7.1746 pd=25.32 ps=50.64 $ W/L near a gm pair finger's, gm/ID 12 at 0.08 mA at tt
XMc_k pc nb_c rs vss sky130_fd_pr__nfet_01v8 l=1 nf=8 w=98.96 ad=14.3492 as=17.9365 pd=101.28 ps=126.6 $ four units of XMc_d
XRs rs vss vss sky130_fd_pr__res_high_po_2p85 l=7 $ 0.94 kohm at tt
XMc_pd nb_c pc vdd vdd sky130_fd_pr__pfet_01v8 l=2 nf=4 w=85.84 ad=12.4468 as=18.6702 pd=87 ps=130.5 $ gm/ID 8 at 0.08 mA at tt, long for output resistance
XMc_pk pc pc vdd vdd sky130_fd_pr__pfet_01v8 l=2 nf=4 w=85.84 ad=12.4468 as=18.6702 pd=87 ps=130.5 $ gm/ID 8 at 0.08 mA at tt

* START-UP
* The core also rests with no current. su is pulled up while the core is off, so the kick device
* pulls pc low. Once nb_c rises, the sense device holds su at vss and the kick device is off.
XMst_pu su en_b vdd vdd sky130_fd_pr__pfet_01v8 l=8 nf=1 w=0.42 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMst_sense su nb_c vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ beats the pull-up at every corner
XMst_kick pc su vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick

* LOAD PAIR MASTER
* pb_load is the diode at ML's density. Its current comes from the core, so gmL RL0 holds.
XMc_l pb_load nb_c vss vss sky130_fd_pr__nfet_01v8 l=1 nf=2 w=24.74 ad=3.5873 as=7.1746 pd=25.32 ps=50.64 $ one unit of XMc_d

* PMOS MASTERS
XMpd pb_load pb_load vdd vdd sky130_fd_pr__pfet_01v8 l=0.35 nf=2 w=24.6 ad=3.567 as=7.134 pd=25.18 ps=50.36 $ 0.08 mA at tt, ML's density, so ML carries 0.55 of it
* The iref branches hang from their own master at L = 1 um, since a short PMOS follows its Vds.
XMpq pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 nf=4 w=86.28 ad=12.5106 as=18.7659 pd=87.44 ps=131.16 $ gm/ID 10 at 0.1 mA, branch master

* BRANCHES
* Fingers of 21.57 um, as in XMpq, so the master sits among its branches in one row.
XMp_sw nb_sw pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 nf=2 w=43.14 ad=6.2553 as=12.5106 pd=43.72 ps=87.44 $ gm/ID 10 at 0.05 mA
XMp_buf nb_buf pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 nf=2 w=43.14 ad=6.2553 as=12.5106 pd=43.72 ps=87.44 $ gm/ID 10 at 0.05 mA
XMp_lo cm_lo pbias vdd vdd sky130_fd_pr__pfet_01v8 l=1 nf=2 w=43.14 ad=6.2553 as=12.5106 pd=43.72 ps=87.44 $ gm/ID 10 at 0.05 mA

* NMOS MASTERS
XMd_sw nb_sw nb_sw vss vss sky130_fd_pr__nfet_01v8 l=0.5 nf=1 w=5.55 ad=1.6095 as=1.6095 pd=11.68 ps=11.68 $ gm/ID 10 at 0.05 mA, one quad source finger
XMd_buf nb_buf nb_buf vss vss sky130_fd_pr__nfet_01v8 l=0.25 nf=1 w=9.36 ad=2.7144 as=2.7144 pd=19.3 ps=19.3 $ gm/ID 16 at 0.05 mA, one sink finger

* GM-STAGE SERVO
* The stage has no tail, so its current is set by vcm_rf. The replica stack is XMrep, one finger
* of the NMOS pair in the core, under XMr_p, one finger of the PMOS pair as a diode, so it sits at
* the pair's own Vds at every corner and supply. The servo drives cm_rf until the replica carries
* the reference's 62 uA, which tracks 1/R as the quad and ML do. Cd_rf is its dominant pole.
XMr_p nb_gm nb_gm vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=1 w=7.35 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ 1/20 of XMip_p
XMr_ref rd rd vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=1 w=7.35 ad=2.1315 as=2.1315 pd=15.28 ps=15.28 $ matches XMr_p at the reference current
XMr_sink rd nb_c vss vss sky130_fd_pr__nfet_01v8 l=1 nf=2 w=19.4 ad=2.813 as=5.626 pd=19.98 ps=39.96 $ 0.062 mA at tt, 0.78 of XMc_d, which sets the stage current
XMs_tail st pc vdd vdd sky130_fd_pr__pfet_01v8 l=2 nf=2 w=42.92 ad=6.2234 as=12.4468 pd=43.5 ps=87 $ 0.04 mA, half of XMc_pk, slews Cd_rf at 20 V/us
XMs_ref cm_rf rd st vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 nf=2 w=40 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ low threshold, the inputs sit only 0.76 V under vdd at ff_hot
XMs_rep sd nb_gm st vdd sky130_fd_pr__pfet_01v8_lvt l=0.5 nf=2 w=40 ad=5.8 as=11.6 pd=40.58 ps=81.16 $ a replica that carries too little lifts cm_rf
XMs_d sd sd vss vss sky130_fd_pr__nfet_01v8 l=1 nf=1 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror
XMs_o cm_rf sd vss vss sky130_fd_pr__nfet_01v8 l=1 nf=1 w=8 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ mirror

* LO COMMON-MODE REPLICA
* A diode at the switches' density above a poly resistor, so the quad sources keep I R of Vds
* whatever the threshold does.
* The drop is kept short of the sources' first-cut 0.35 V. With a +6 dBm LO the gates peak 0.76 V
* above vcm_lo, and at ss_cold the ON switches must stay saturated there with the IF nodes of the
* low-gain mode. The common sources ride up with the LO, so the sources keep their Vds at -6 dBm.
XMr_lo cm_lo cm_lo rep_lo vss sky130_fd_pr__nfet_01v8 l=0.15 nf=2 w=22.48 ad=3.2596 as=6.5192 pd=23.06 ps=46.12 $ gm/ID 18 at 0.05 mA, switch density
XRv_lo rep_lo vss vss sky130_fd_pr__res_high_po_2p85 l=26 $ 0.17 V of quad source Vds at 0.05 mA with no LO

* CENTRE-TAP RESISTORS
* The gm pair and the quad are source followers for the common mode, and behind a balun's
* inductance their capacitive sources give a negative input resistance near 20 GHz. The extracted
* core oscillated there with the centre taps on the decoupling capacitors. These resistors carry
* no current and leave the differential signal alone, where the centre tap is a virtual ground.
XRct_rf cm_rf vcm_rf vss sky130_fd_pr__res_high_po_0p69 l=4.2 $ 2 kohm
XRct_lo cm_lo vcm_lo vss sky130_fd_pr__res_high_po_0p69 l=4.2 $ 2 kohm

* DECOUPLING
XCd_rf cm_rf vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
XCd_lo cm_lo vss sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6 $ 2 pF
XCd_sw nb_sw vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4 $ 1 pF

* ENABLE
XMinv_p en_b en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ inverter
XMinv_n en_b en vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ inverter
XMoff_pb pb_load en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS gates to vdd
XMoff_pq pbias en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS gates to vdd
XMoff_pc pc en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ PMOS gates to vdd
XMoff_c nb_c en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XMoff_su su en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XMoff_ref iref en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ sinks iref
XMoff_gm nb_gm en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ replica diode to vdd
XMoff_rd rd en vdd vdd sky130_fd_pr__pfet_01v8 l=0.15 nf=1 w=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ reference diode to vdd
XMoff_sw nb_sw en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XMoff_buf nb_buf en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XMoff_rf cm_rf en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp
XMoff_lo cm_lo en_b vss vss sky130_fd_pr__nfet_01v8 l=0.15 nf=1 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ clamp

.ends bias_gen
