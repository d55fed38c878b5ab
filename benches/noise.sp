* coqara double-sideband noise figure, estimated on the schematic with the quad frozen
.include ../spice/balun_rf.spice
.include ../spice/bias_gen.spice
.include ../spice/gm_stage.spice
.include ../spice/quad.spice
.include ../spice/if_load.spice
.include ../spice/if_buffer.spice

* Each gate swings 0.38 V peak about vcm_lo in the conversion testbench at tt (0.76 V differential).
.param lo_peak=0.38

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref vdd iref 100u
Ven en 0 {vdd}

* RF SOURCE, 50 OHM
* The source resistor is held at 290 K, the reference temperature of a noise figure.
Vrf rf_src 0 dc 0 ac 1
Rrf rf_src rf_in 50 temp=16.85

* MIXER WITH THE CORE OPENED
* The noise is sorted by instance path, so mixer_core is opened into its schematic sub-blocks and
* its two Cx lines, as in the other schematic testbenches. The estimate stays on the schematic
* core after the core is extracted.
Xbalun_rf rf_in vcm_rf rf_p rf_n 0 balun_rf
Xbias iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd 0 bias_gen
Xgm rf_p rf_n gm_p gm_n nb_gm vdd 0 gm_stage
Xquad gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw 0 quad
Xload ifc_p ifc_n pb_load vdd 0 if_load
XCx_p gm_p gm_s1 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
XCx_n gm_n gm_s2 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
Xbuf ifc_p ifc_n if_p if_n nb_buf vdd 0 if_buffer

* FROZEN LO
* balun_lo shorts DC across its secondary, so it is replaced by the LO peak on either side of
* vcm_lo, each through the winding resistance.
Vlo_p lo_wp vcm_lo dc {lo_peak}
Rlo_p lo_wp lo_p 4.85
Vlo_n lo_wn vcm_lo dc {-lo_peak}
Rlo_n lo_wn lo_n 4.85

* TEST CURRENT INTO IFC
Iinj ifc_n ifc_p dc 0 ac 0

* IF LOADS
Ccp if_p load_p 100n
Rlp load_p 0 1k
Clp load_p 0 1p
Ccn if_n load_n 100n
Rln load_n 0 1k
Cln load_n 0 1p

* POLY RESISTOR CHECK
* A lone res_high_po must give 4kT Re(Z) at its node. The kit model (plain R elements for head
* and body) does, so no resistor noise is added by hand, and coqara.noise fails if it ever stops.
Icheck 0 rcheck dc 0 ac 0
XRcheck rcheck 0 0 sky130_fd_pr__res_high_po_2p85 l=10.5

.control
* The quad is frozen with lo_p high, then lo_n high. RF-side noise is read at ifc in both
* sidebands, turned into a current by the ifc transimpedance and commuted with 2/pi, and IF-side
* noise is read at the load at 100 MHz. coqara.noise sorts the devices by instance path, gates the
* switches by the LO and averages the two states. Left out are the quad's switching-transition
* noise, noise folded from LO harmonics and flicker noise moved by the LO.

let lo_peak = @vlo_p[dc]

* RESISTOR CHECK
noise v(rcheck) Icheck lin 1 100meg 100meg 1
write noise_check.raw
alter @vrf[acmag] = 0
alter @icheck[acmag] = 1
ac lin 1 100meg 100meg
write z_check.raw v(rcheck)
alter @icheck[acmag] = 0
alter @vrf[acmag] = 1

* BOTH LO STATES
* pts_per_summary 1 keeps one density vector per device. A lin sweep of 2 points gives 1 point in
* ac, so both sweeps take 3 and the middle one (f_LO) is not used.
foreach state high low
  noise v(ifc_p,ifc_n) Vrf lin 3 2.24g 2.44g 1
  setplot previous
  write noise_rf_{$state}.raw
  noise v(load_p,load_n) Vrf lin 1 100meg 100meg 1
  write noise_if_{$state}.raw

  ac lin 3 2.24g 2.44g
  write gain_rf_{$state}.raw v(rf_p) v(rf_n) v(ifc_p) v(ifc_n)

  alter @vrf[acmag] = 0
  alter @iinj[acmag] = 1
  ac lin 3 2.24g 2.44g
  write z_rf_{$state}.raw v(ifc_p) v(ifc_n)
  ac lin 1 100meg 100meg
  write z_if_{$state}.raw v(load_p) v(load_n)
  alter @iinj[acmag] = 0
  alter @vrf[acmag] = 1

  setplot const
  let lo_peak = -lo_peak
  alter @vlo_p[dc] = lo_peak
  alter @vlo_n[dc] = -lo_peak
end
.endc
.end
