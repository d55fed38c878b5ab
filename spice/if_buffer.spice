.subckt if_buffer in_p in_n out_p out_n nb_buf vdd vss

* GATE RESISTORS
* The follower into 1 pF has a negative input conductance from 2 to 5 GHz. The series resistor
* keeps the real part of the IF node positive there and costs nothing at 100 MHz.
XRg_p in_p gate_p vss sky130_fd_pr__res_high_po_2p85 l=2.25 $ 400 ohm
XRg_n in_n gate_n vss sky130_fd_pr__res_high_po_2p85 l=2.25 $ 400 ohm

* FOLLOWERS
XMsf_p vdd gate_p out_p vss sky130_fd_pr__nfet_01v8_lvt l=0.35 nf=4 w=42.4 ad=6.148 as=9.222 pd=43.56 ps=65.34 $ gm/ID 10 at 0.6 mA
XMsf_n vdd gate_n out_n vss sky130_fd_pr__nfet_01v8_lvt l=0.35 nf=4 w=42.4 ad=6.148 as=9.222 pd=43.56 ps=65.34 $ gm/ID 10 at 0.6 mA

* SINKS
XMsink_p out_p nb_buf vss vss sky130_fd_pr__nfet_01v8 l=0.25 nf=13 w=121.68 ad=19.0008 as=19.0008 pd=135.1 ps=135.1 $ gm/ID 16 at 0.65 mA, 13 fingers of the nb_buf master, Vdsat under 0.1 V at ss_cold
XMsink_n out_n nb_buf vss vss sky130_fd_pr__nfet_01v8 l=0.25 nf=13 w=121.68 ad=19.0008 as=19.0008 pd=135.1 ps=135.1 $ gm/ID 16 at 0.65 mA, 13 fingers of the nb_buf master

.ends if_buffer
