# coqara

coqara is a folded double-balanced downconversion mixer for the receiver of a low-power 2.4 GHz
radio on SKY130, at 1.8 V. A complementary current-reuse gm stage, an NMOS pair with its sources on
vss and a PMOS pair whose gates take the same RF through cap_mim_m3_1 capacitors, is AC-coupled
through cap_mim_m3_1 capacitors into an NMOS switching quad that has its own current sources, so
each stage is biased alone. The load is a res_high_po resistor per side in parallel with a PMOS
pair whose gates are cross-coupled through C_C and biased through R_B. The pair adds a negative
conductance at the IF and none at DC, which raises the load by k = 1/(1 - a - b gmL RL0) without
amplifying offset. NMOS source followers drive the IF outputs, and lumped baluns feed RF and LO.
RF from 2.400 to 2.4835 GHz is mixed with a low-side LO to a 100 MHz IF.

A constant-gm core in bias_gen, a beta multiplier on a res_high_po resistor of RL's own width,
sets the gm stage's current and biases the load pair, so gm RL and gmL RL0 hold over process,
supply and temperature. The gm stage has no tail. A replica of one finger of each of its devices,
the NMOS drawn in the core and the PMOS diode in bias_gen, sits at the pair's own Vds, and a servo
drives vcm_rf until the replica carries a copy of the core's current, so each side of the stage
carries 20 times that. A 100 uA bench reference biases the quad sources, the buffers and the LO
common-mode replica.

The gm stage and the load are drawn from "A K-Band High-Gain and Low-Noise Folded CMOS Mixer Using
Current-Reuse and Cross-Coupled Techniques" (IEEE Access, 2019), Sections III.B and III.C.

```
            vcm_rf                                                      vdd
              |                                                          |
 rf_in --[balun_rf]== rf_p,rf_n ==>[ gm_stage ]==(Cx)==>[ quad ]==> ifc_p,ifc_n ==>[ if_buffer ]==> if_p,if_n
                                                          |       [ if_load ]
 lo_in --[balun_lo]== lo_p,lo_n ==========================>|
              |                                    [ quad sources ]
            vcm_lo
 iref, en -->[ bias_gen ]--> nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo
             \______ mixer_core: gm_stage, Cx, quad and its sources, if_load ______/
```

## Cells

Each cell is one hand-written SPICE subcircuit in spice/, with the intent of each size beside the
device. mixer is the on-chip part of coqara, bias_gen, mixer_core and if_buffer with the IP's pins,
and it is drawn as one macro. The top cell coqara, the two baluns around mixer, is included by the
testbenches.

| Cell | Ports |
|---|---|
| coqara | rf_in lo_in if_p if_n iref en vdd vss |
| mixer | rf_p rf_n lo_p lo_n vcm_rf vcm_lo if_p if_n iref en vdd vss |
| mixer_core | rf_p rf_n lo_p lo_n ifc_p ifc_n nb_gm nb_sw pb_load vdd vss |
| gm_stage | rf_p rf_n gm_p gm_n nb_gm vdd vss |
| quad | gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw vss |
| if_load | ifc_p ifc_n pb_load vdd vss |
| if_buffer | in_p in_n out_p out_n nb_buf vdd vss |
| bias_gen | iref en nb_gm nb_sw nb_buf pb_load vcm_rf vcm_lo vdd vss |
| balun_rf, balun_lo | in ct out_p out_n vss |

nb_gm is the drain of the gm stage's replica, whose current flows out of the core into its PMOS
diode in bias_gen. The other nb_ and pb_ ports are mirror gates.

iref takes 100 uA from vdd. en high enables the mixer, and the constant-gm core then starts on
its own. With en low every mirror and the core are off, the NMOS gates and both common-mode
outputs are clamped to vss, the replica's diode is pulled to vdd, and iref is sunk to vss. The IF
output does not settle within 200 ns of en at every corner. Its DC level follows the gm-stage
servo, which settles within servo_start, and then the IF load's coupling capacitor. Each
centre-tap feed passes a 2 kohm resistor, which damps the common mode of the gm pair and the quad
behind the baluns. The IF outputs are DC-coupled; the testbenches AC-couple each side into 1 kohm
in parallel with 1 pF.

## Results

<!-- results start: written by python3 -m coqara.results -->
From the whole `signoff run signoff/coqara.toml` of 2026-12-23 (signoff 1.6c), verdict SIGNOFF OPEN. Each figure names the netlist it comes from.

| Row | Worst figure | Limit | Where | Status |
|---|---|---|---|---|
| gain_typical | 21.4 dB (extracted) | at least 16 | tt | met |
| gain | 21.19 dB (extracted) | at least 16 | ss_cold | met |
| p1db | 32.47 mV (extracted) | at least 25 | ff_hot | met |
| lo_if_isolation | 65.83 dB (extracted) | at least 35 | ff_hot | met |
| lo_if_isolation_mismatch | 52.75 dB (extracted) | at least 35 | tt sample 2 | met |
| offset_lo_high | 26.68 mV (extracted) | at least -40, at most 40 | ss_cold | met |
| offset_lo_low | -20.83 mV (extracted) | at least -40, at most 40 | ss_cold | met |
| if_stability | 50.58 ohm (extracted) | at least 0 | ss_cold | met |
| if_stability_mismatch | 54.13 ohm (extracted) | at least 0 | tt sample 10 | met |
| supply_step | -113.2 dBV (extracted) | at most -60 | ss_cold | met |
| power | 9.098 mW (extracted) | at most 18 | tt | met |
| model_gain | 0.1941 dB (model) | at least -1, at most 1 | ff_hot | met |
| gain_low_supply | 19.46 dB (extracted) | at least 16 | ff_hot vdd=1.62 | met |
| lo_drive_loss | -0.9403 dB (extracted) | at least -1, at most 1 | ff_hot | met |
| gate_oscillation | 0.7113 mV (extracted) | at most 10 | ss_cold | met |
| gm_pair_headroom | 348.2 mV (schematic) | at least 0 | ss_cold | met |
| pmos_headroom | 393.3 mV (schematic) | at least 0 | ff_hot | met |
| k_if | 1.979 (schematic) | at most 3 | ff_hot | met |
| k_1ghz | 2.021 (schematic) | at most 3 | ff_hot | met |
| off_current | 0.01723 uA (extracted) | at most 1 | ff_hot | met |
| off_operating_point | 0.0701 mV (extracted) | at most 1 | tt | met |
| off_operating_point_core | 0.003407 mV (schematic) | at most 1 | tt | met |
| startup | 53.9 uA (extracted) | at least 25 | ss_cold | met |
| enable_start | 53.89 uA (extracted) | at least 25 | ss_cold | met |
| servo_phase_margin | 91.85 deg (extracted) | at least 60 | ss_cold | met |
| servo_start | 539.1 ns (extracted) | at most 1000 | ss_cold | met |
| model_compression | -0.5148 dB (model) | at least -1, at most 1 | ff_hot | met |
| noise_figure | 5.305 dB (schematic) | at most 10 | ff_hot | stretch, met |
| lo_rf_isolation | 77.12 dB (extracted) | at least 45 | ss_cold | stretch, met |
| rf_share | 0.8169 (schematic) | at least 0.7 | tt | stretch, met |
| gain_schematic | 22.69 dB (schematic) | at least 18 | ff_hot | stretch, met |
| model_iip3 | 5.22 dB (model) | at least -1, at most 1 | ss_cold | stretch, missed |

The drawn core takes 14,778 um2 and the assembled mixer 47,530 um2. Their own runs, `signoff run signoff/core.toml` and `signoff run signoff/mixer.toml`, ended SIGNOFF PASS and SIGNOFF PASS. The conversion gain at each corner from the same whole run, with the core opened into its schematic sub-blocks (beside the drawn bias network and buffer), on the extracted mixer and on the extracted mixer at 1.62 V, and the transfer from the RF source's available voltage to the gates at 2.44 GHz that the conversion testbench prints:

| Corner | Schematic core | Extracted mixer | Extraction loss | Extracted mixer at 1.62 V | RF source to gates |
|---|---|---|---|---|---|
| tt | 23.15 dB | 21.40 dB | 1.74 dB | 20.52 dB | 9.56 dB |
| ss_cold | 23.26 dB | 21.19 dB | 2.07 dB | 21.19 dB | 9.55 dB |
| ff_hot | 22.69 dB | 21.28 dB | 1.41 dB | 19.46 dB | 9.67 dB |
<!-- results end -->

The verdict is OPEN and not PASS only because two planted faults of signoff/coqara.toml,
no_gate_resistor and lo_centre_tap_on_rf, are no longer caught by the rows they are aimed at,
since neither slip hurts the current-reuse design. Both stay in as misses listed in
signoff/pending, with the design targets that are not reached. The two other circuit faults are
caught at every corner: lo_balun_ports_exchanged, the LO balun's primary and centre tap in the
wrong order on its instance in coqara, which the model's block testbenches do not see, by
model_gain, and quad_drains_uncrossed, one switch drain of the quad's second pair on the wrong IF
node in the netlist and the drawn core alike, by offset_lo_high. Every binding row is met. The
stretch row model_iip3 is missed at ss_cold and ff_hot, since the model is fitted to gain and
compression alone, so the datasheet gives the transistors' IIP3.

The project's row lo_drive_loss holds the gain at +6 dBm of LO within 1 dB of its 0 dBm figure at
every corner, on the testbench lo_drive. The LO common mode sits about 0.2 V lower than in the
first cut, so the ON switches stay saturated at the +6 dBm peaks at ss_cold, and the datasheet's LO
power section gives the range from -6 to +6 dBm. At two crossings of the specification's ranges,
ff_cold_high and ff_hot_lowv, the +6 dBm point falls 1.47 and 1.04 dB, past the row's 1 dB, and
signoff/pending lists it as crossing_lo_drive. The clean-clone CI took 47 min 24 s and 298
core-minutes, over its aim of 30 min and 180 core-minutes, which signoff/pending lists as
target_ci_time.

At equal stage current (2.36 mA at tt), the current-reuse stage gave 4.0, 4.4 and 3.4 dB more
gain than the earlier NMOS-only stage with a tail at tt, ss_cold and ff_hot, and a noise-figure
estimate 3.3 dB lower, in a comparison run once on commit f089d26 (Design notes, The reuse stage
against the NMOS-only stage).

A figure tagged extracted comes from a testbench of the whole mixer, in which signoff supplies
mixer as the flat netlist that Magic extracts from build/layout/mixer.gds, with bias_gen,
mixer_core and if_buffer drawn. A figure tagged schematic comes from a testbench that opens the core
into its schematic sub-blocks, beside the drawn bias network and buffer. The baluns are schematics
in both. A figure tagged model comes from the model or compression testbench, which hold the
Verilog-A model to the extracted transistors at the same corner (see Model below). signoff's own
spec/table.md, spec/values.csv and `signoff sim` lines call every row of signoff/coqara.toml "met
on the schematic", although each run folder's cells.spice holds the extracted mixer, so the
tags here come from the testbench and the netlist that it ran. The noise figure is an estimate from
`.noise` on the schematic core with the quad frozen in each LO state, since ngspice has no periodic
noise analysis. It leaves out the quad's switching-transition noise, noise folded from LO
harmonics and flicker noise. signoff/pending lists every open item.

The [datasheet](doc/datasheet.md) carries these figures with the long records on the model.

## The I/Q pair

coqara_iq shares one current-reuse gm stage between two quads. Each gm drain drives two
cap_mim_m3_1 coupling capacitors, one to the I quad and one to the Q quad. Each quad has its own
current sources, its own load and its own pair of IF buffers, and runs at about half the single quad's
current with switches of half the width and twice RL, so the two quads together load the gm drains
as the single quad does and I_L RL0 stays where it is. The four ML devices of the two loads and a
pb_load master in the core are units of one common-centroid group, and the I and Q halves of the
drawn core are mirror images about that group, in the middle of the gm stage.

```
 rf_in --[balun_rf]==>[ gm_stage ]==(Cx_i)==>[ quad_iq ]==> ifc_i ==>[ if_load_iq, if_buffer ]==> if_i_p, if_i_n
                                  \==(Cx_q)==>[ quad_iq ]==> ifc_q ==>[ if_load_iq, if_buffer ]==> if_q_p, if_q_n
 lo_i_in --[balun_lo]==> lo_i_p, lo_i_n -->[ I quad ]
 lo_q_in --[balun_lo]==> lo_q_p, lo_q_n -->[ Q quad ]
 iref, en -->[ bias_gen ]
             \__ mixer_core_iq: gm_stage, four Cx, two quads with their sources, two loads, pb_load master __/
```

| Cell | Ports |
|---|---|
| coqara_iq | rf_in lo_i_in lo_q_in if_i_p if_i_n if_q_p if_q_n iref en vdd vss |
| mixer_core_iq | rf_p rf_n lo_i_p lo_i_n lo_q_p lo_q_n ifc_i_p ifc_i_n ifc_q_p ifc_q_n nb_gm nb_sw pb_load vdd vss |
| quad_iq | gm_s1 gm_s2 lo_p lo_n ifc_p ifc_n nb_sw vss |
| if_load_iq | ifc_p ifc_n pb_load vdd vss |

The quadrature LO is outside the IP. The testbenches drive lo_i_in and lo_q_in from two 50 ohm
sources of 0 dBm available, the Q source 90 degrees behind the I source. The Q quad's outputs are
taken in the opposite sense in mixer_core_iq, so for RF above the LO the I output leads the Q
output by 90 degrees at the IF, the usual I + jQ order. vcm_lo is held on a 2 pF capacitor in
coqara_iq, and each LO balun's centre tap hangs from it through its own 2 kohm, so the two LO paths
couple through no shared resistor. bias_gen, its mirror gates and its servo are shared with the
single mixer unchanged.

signoff/coqara_iq.toml holds the pair to the specification's rows channel by channel, with
mixer_core_iq, both if_buffer and bias_gen each extracted from its own layout, and
signoff/core_iq.toml holds the drawn core. Each testbench prints its figure once for the I
channel and then for the Q channel. The offset testbench is the exception: signoff takes one value
a sample for a three-sigma row, so it prints the larger offset of the two channels under the
locked rows' names (iq_offset_lo_high and iq_offset_lo_low), and each channel under a name of its
own, which the locked rows iq_offset_lo_high_i, _q, iq_offset_lo_low_i and _q hold. The image rejection is that of an ideal IF combiner, 10 log((1 + g^2 + 2 g cos phi) /
(1 + g^2 - 2 g cos phi)), with g the amplitude ratio of the channels and phi the phase error, and
the project holds it at 30 dB or more at every corner and in each of 10 mismatch samples at tt.

<!-- I/Q results start: written by python3 -m coqara.results --pair -->
From the whole `signoff run signoff/coqara_iq.toml` of 2026-12-23 (signoff 1.6c), verdict SIGNOFF PASS. Each figure names the netlist it comes from.

| Row | Worst figure | Limit | Where | Status |
|---|---|---|---|---|
| iq_gain_typical | 21.29 dB (extracted) | at least 16 | tt | met |
| iq_gain | 20.99 dB (extracted) | at least 16 | ss_cold | met |
| iq_p1db | 30.4 mV (extracted) | at least 25 | ff_hot | met |
| iq_lo_if_isolation | 56.87 dB (extracted) | at least 35 | ff_hot | met |
| iq_lo_if_isolation_mismatch | 52.23 dB (extracted) | at least 35 | tt sample 10 | met |
| iq_offset_lo_high | -28.02 mV (extracted) | at least -40, at most 40 | ss_cold | met |
| iq_offset_lo_low | 27.39 mV (extracted) | at least -40, at most 40 | ss_cold | met |
| iq_offset_lo_high_i | -20.7 mV (extracted) | at least -40, at most 40 | ss_cold | met |
| iq_offset_lo_high_q | -22.16 mV (extracted) | at least -40, at most 40 | ss_cold | met |
| iq_offset_lo_low_i | 23.62 mV (extracted) | at least -40, at most 40 | ss_cold | met |
| iq_offset_lo_low_q | 21.52 mV (extracted) | at least -40, at most 40 | ss_cold | met |
| iq_if_stability | 55.98 ohm (extracted) | at least 0 | ss_cold | met |
| iq_if_stability_mismatch | 58.6 ohm (extracted) | at least 0 | tt sample 8 | met |
| iq_supply_step | -115.3 dBV (extracted) | at most -60 | tt | met |
| iq_power | 11.04 mW (extracted) | at most 18 | tt | met |
| iq_gain_low_supply | 19.65 dB (extracted) | at least 16 | ff_hot vdd=1.62 | met |
| iq_image_rejection | 50.73 dB (extracted) | at least 30 | ss_cold | met |
| iq_image_rejection_mismatch | 40.99 dB (extracted) | at least 30 | tt sample 9 | met |
| iq_gate_oscillation | 0.3283 mV (extracted) | at most 10 | ss_cold | met |
| iq_k_if | 1.88 (schematic) | at most 3 | ff_hot | met |
| iq_k_1ghz | 1.921 (schematic) | at most 3 | ff_hot | met |
| iq_servo_phase_margin | 92.23 deg (extracted) | at least 60 | ss_cold | met |
| iq_servo_start | 542.7 ns (extracted) | at most 1000 | ss_cold | met |
| iq_noise_figure | 5.899 dB (schematic) | at most 10 | ff_hot | stretch, met |
| iq_lo_rf_isolation | 80.28 dB (extracted) | at least 45 | ss_cold | stretch, met |
| iq_gain_error | 0.02992 dB (extracted) | at least -0.55, at most 0.55 | ff_hot | stretch, met |
| iq_phase_error | -0.2701 deg (extracted) | at least -3.6, at most 3.6 | ss_cold | stretch, met |
| iq_lo_lo_isolation | 119.7 dB (extracted) | at least 40 | tt | stretch, met |

The drawn I/Q core takes 26,266 um2. Its own run, `signoff run signoff/core_iq.toml`, ended SIGNOFF PASS. Each channel at each corner from the same whole run (extracted core, I / Q):

| Corner | Gain | Gain at 1.62 V | P1dB | LO-IF isolation |
|---|---|---|---|---|
| tt | 21.29 / 21.32 dB | 20.42 / 20.45 dB | 40.8 / 40.5 mV | 58.0 / 57.7 dB |
| ss_cold | 20.99 / 21.02 dB | 20.99 / 21.02 dB | 51.8 / 51.5 mV | 58.7 / 58.3 dB |
| ff_hot | 21.47 / 21.50 dB | 19.65 / 19.68 dB | 30.6 / 30.4 mV | 57.2 / 56.9 dB |
<!-- I/Q results end -->

signoff/core_iq.toml and signoff/coqara_iq.toml end SIGNOFF PASS. The I/Q quad sources are drawn
at L = 0.7 um, 1.6 times the area of the first cut, since they set almost all of each channel's
offset, so the larger-channel reading holds with margin at every corner. The planted fault
q_lo_exchanged, which turns the Q quad's LO round in spice/coqara_iq.spice, is caught by
iq_image_rejection. The crossings of the specification's ranges are in the crossings record
(Crossings, I/Q pair).

## Use

The project needs `signoff`, the sign-off command installed on the machine, with ngspice 45 and
the sky130A PDK under PDK_ROOT. Only a run whose last line is SIGNOFF PASS is signed off.

```
make bench                       # every testbench at tt, through signoff sim
make bench CORNER=ss TEMP=-40    # the locked corner of that process, at another temperature
make bench BENCHES=conversion    # one testbench
make bench CONFIG=signoff/coqara_iq.toml BENCHES=conversion_iq    # a testbench of the I/Q pair
make test                        # unit tests, the sizing check, the antenna check and signoff run on each configuration
```

`make bench` installs the Python package and draws every cell first, since signoff simulates the
extracted mixer, and the model and compression testbenches compile the model themselves.

Other targets:

| Target | Result |
|---|---|
| make tables | gm/ID, ID/W, fT and gm/gds of nfet_01v8, nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at each locked corner and finger width, in build/tables |
| make size GM_ID_SW=18 | widths and junction areas from the tables and sizing/targets.toml, written into the device lines in spice/ |
| make check-landing | the gm/ID of each gm/ID-sized device, simulated alone at tt at its intended current and 0.9 V across drain and source, and a failure if one is more than 2 % off |
| make layout | the single and the I/Q core, the IF buffer, the bias network and the assembled mixer drawn into build/layout/mixer_core.gds, mixer_core_iq.gds, if_buffer.gds, bias_gen.gds and mixer.gds, and the mixer's LEF abstract written by Magic to build/layout/mixer.lef, see Layout below |
| make antenna | the kit's antenna rules (Magic's antennacheck with the sky130A rules) on every drawn cell, which fails on any violation; make test runs it |
| make plot | doc/mixer_core.png, doc/mixer_core_iq.png, doc/if_buffer.png, doc/bias_gen.png and doc/mixer.png from the drawn cells |
| make model CORNER=ss | model/coqara.va compiled by OpenVAF, then the compression, model and lo_power testbenches at that corner through `signoff sim`, the fitted card and the records kept in build/model |
| make sweeps | make model at each locked corner in turn, then the long records on the fitted model beside the transistors' LO-power records, written to doc/records |
| make timestep | the conversion, compression and step testbenches at each locked corner with their landed settling and time step and as committed, written to doc/records/time_step.csv |
| make results | the results tables above and doc/records/run_rows.csv, run_values.csv, operating_point.csv, input.csv and rf_input.csv, and the I/Q pair's records in doc/records/iq, from the last whole runs in build/signoff/coqara and build/signoff/coqara_iq, then doc/records/pins.csv from build/layout/mixer.gds |
| make datasheet | doc/datasheet.md and its plots in doc/plots, from doc/records |

The mixer has no logic, so there is no RTL, no logic testbench and no OpenROAD flow. Python
needs numpy, gdstk and matplotlib (for the datasheet plots), which `make install` takes from the
package index. The model testbench needs OpenVAF on the PATH.


The SKY130 models are binned on W/nf, and at a gm/ID of 10 the current density of a 10 um finger
is 3 to 42 % above that of a 1 um finger, depending on the device and length. The tables are
therefore swept at 31 finger widths from 0.42 to 100 um, including every bin edge, and `make size`
solves for the finger width that carries each device's current at its gm/ID, interpolating in 1/W
between tabulated widths.

The netlists carry exactly what `make size` writes from the committed targets, and `make test`
checks it. The results table above is written into this file by
`python3 -m coqara.results build/signoff/coqara/report.json` after a whole run.

## Testbenches

| Testbench | Analysis | Figures |
|---|---|---|
| conversion | tran, a source EMF of 2.5 mV peak (3.75 mV peak differential at the gates at tt in the whole run of commit 3189e50), 50 ns settling and a 50 ns window | gain_db, lo_if_isolation_db, lo_rf_isolation_db, power_mw, gate_rf_mv, gate_transfer_db (the differential RF at the gates over the RF source's available voltage, 2.44 GHz), if_dc_v (the mean of if_p over the window), cm_spur_mv (the largest common-mode tone from 10 to 100 GHz at the RF gates, the LO gates and the quad sources) |
| share_schematic | tran as in conversion, with the core opened into its schematic sub-blocks, and the bias network, the buffer and the reference each on its own sensing source from vdd | rf_share (the Cx current over one side's NMOS and PMOS drain currents as phasors), gain_db, and the mean supply current of each block over the window (supply_gm_ma, supply_load_ma, supply_buffer_ma, supply_bias_ma, supply_reference_ma, supply_total_ma) |
| compression | command, `python3 -m coqara.compression`: benches/compression.sp at six RF levels (a source EMF of 2.5, 14, 20, 26, 32 and 40 mV), benches/rf_input.sp and benches/two_tone.sp at two levels, each a deck in its own folder, beside the whole fit of the model, then the model through the compression and two-tone decks | p1db_mv, p1db_dbm, gain_small_db, p1db_error_db, the RF input figures and the two-tone figures below, and the model's P1dB, gain and parameters behind them |
| compression_schematic | tran at the same six levels in one deck | p1db_mv, gain_small_db, least Vds margins of the gm pair, the PMOS transconductors, the quad switches, the load pair and the buffer sinks at that level |
| offset | op with the LO held high, then low | offset_lo_high_mv, offset_lo_low_mv |
| ifz | ac from 1 MHz to 5 GHz with a differential test current into ifc, each static LO state | re_z_min_ohm |
| ifz_schematic | op for R_L0, then the ac of ifz | k_if, k_1ghz |
| step | tran, an RF burst ending at a 100 mV supply step | if_tone_dbv, step_mv |
| noise | .noise with the quad frozen | nf_dsb_db |
| enable | op with en low at two gmin values, then tran of en rising | off_current_ua, off_shift_mv, core_on_ua |
| enable_schematic | the two ops of enable, reading the nets inside gm_stage and if_load | off_shift_mv |
| startup | tran of a 1 us supply ramp with en tied high | core_current_ua |
| servo | ac of the gm-stage servo loop broken at nb_gm, by Middlebrook's voltage and current injection in two copies of the mixer, then tran of en rising in a third | servo_pm_deg, servo_crossing_mhz, servo_dc_db, servo_start_ns (until the replica current stays within 2% of its final value), servo_overshoot_pct |
| model | command, `python3 -m coqara.model`: the small-signal fit beside the transistors through benches/model_conversion.sp, then the model through the same deck | gain_error_db, and the gains and main parameters behind it |
| lo_drive | command, `python3 -m coqara.lo_drive`: the transistors through benches/model_conversion.sp at 0 and +6 dBm of LO, side by side | lo_p0_gain_db, lo_p6_gain_db, gain_change_db (the gain at +6 dBm less that at 0 dBm) |
| lo_power | command, `python3 -m coqara.lo_power`: the transistors through benches/model_conversion.sp at -6, -3, 0, +3 and +6 dBm of LO, read by make sweeps and by no row | gain and LO-IF isolation at each LO power |
| timestep | command, `python3 -m coqara.timestep`: the runs behind the settling, window and step of the transient testbenches, read by make timestep and by no row | the figures of each run |

The I/Q pair's testbenches, in signoff/coqara_iq.toml, print each figure once for the I channel and
then for the Q channel:

| Testbench | Analysis | Figures |
|---|---|---|
| conversion_iq | tran as in conversion, both LOs running | gain_db, lo_if_isolation_db, lo_rf_isolation_db, power_mw, gate_transfer_db, cm_spur_mv, and once for the pair iq_gain_error_db (Q less I), iq_phase_error_deg (angle of I less angle of Q, less 90 degrees) and image_rejection_db |
| compression_iq | command, `python3 -m coqara.compression_iq`: benches/compression_iq.sp at eight RF levels (a source EMF of 2.5, 14, 20, 24, 28, 32, 36 and 44 mV), each a deck of its own, run side by side | p1db_mv, gain_small_db |
| lo_lo_iq | tran with the I LO running and the Q source quiet behind its 50 ohm | lo_lo_isolation_db (the LO at lo_q_in below the I source's available voltage) |
| offset_iq | op with both LOs held high, then low | offset_lo_high_mv, offset_lo_low_mv (the larger channel, with its sign), and each channel under its own name |
| ifz_iq | ac as in ifz into each channel's ifc, both quads in each static state | re_z_min_ohm |
| ifz_iq_schematic | op for R_L0, then the ac of ifz_iq, schematic core | k_if, k_1ghz |
| step_iq | tran as in step | if_tone_dbv, step_mv |
| noise_iq | .noise with both quads frozen, schematic core | nf_dsb_db |
| servo_iq | the servo testbench with the I/Q core | servo_pm_deg, servo_start_ns and the others of servo |

The conversion, compression and RF-share testbenches settle for 50 ns before a 50 ns window, which
holds whole periods of RF, LO and IF. They, the step testbench and the fit's transients run at a
10 ps step. doc/records/time_step.csv, from `make timestep`, holds the runs that set both against
the landed 5 ps step and, for conversion, the landed 150 ns of settling and 100 ns window.

Gain and compression are referred to the differential RF voltage at the gm-stage gates, which
conversion prints as gate_rf_mv. power_mw is the mean supply current over the window times Vdd.
It includes the 100 uA reference branch, because the testbench feeds Iref from vdd.

The compression testbench also gives the receiver's view of the input, referred to the RF
source (50 ohm) at rf_in. p1db_dbm is the source's available power at the 1 dB point, found from
the gain at each level against the level's source EMF. benches/rf_input.sp is an AC sweep from 2.3
to 2.6 GHz in 10 MHz steps with the LO source at rest, and its curve is written to rf_input.csv in
the run folder (frequency, transfer and reflection in dB). benches/two_tone.sp drives two equal
tones at 2.440 and 2.450 GHz from the one source, with the LO at 2.34 GHz and 0 dBm, so the IF
tones fall at 100 and 110 MHz and the third-order products at 90 and 120 MHz. It settles for 150
ns, because the IF tones settle with a time constant of up to 25 ns and their drift leaks into the
product bins, and then reads a 100 ns window that holds whole periods of every tone. It runs at a
per-tone source EMF of 3 and 6 mV (-46.5 and -40.5 dBm available), on the transistors and on the
fitted model.

| Figure | Meaning |
|---|---|
| rf_reflection_db | largest reflection at rf_in over the sweep, (Zin - 50) / (Zin + 50) |
| rf_reflection_2440mhz_db, rf_transfer_2440mhz_db | reflection, and transfer from the source's available voltage to the gates, at 2.44 GHz |
| rf_transfer_min_db, rf_transfer_max_db | least and largest transfer over the sweep |
| iip3_dbm | per-tone available power at the intercept, from the lower level |
| iip3_gate_mv | per-tone differential peak at the gates at the intercept |
| im3_slope | rise of the larger product over the rise of the tones, both in dB, between the two levels |
| iip3_model_dbm, im3_slope_model, iip3_error_db | the same on the model, and its IIP3 less the transistors' |

The intercept is taken on the worse side, the product that is larger against its neighbouring IF
tone (90 MHz against 100 MHz, 120 MHz against 110 MHz). A product more than 80 dB under its IF
tone is read as missing and fails the testbench.

The whole-mixer testbenches simulate the extracted mixer, whose devices are renumbered, so they
read nets and never device quantities inside it. A net inside a block is named through the ngspice
variables core, bias and buffer, which each configuration sets in its spice init:
`xdut.xmixer.xcore_` where the mixer is extracted flat (signoff/coqara.toml and mixer.toml), and
`xdut.xmixer.xcore.` where the mixer is a schematic around one drawn block (core.toml, buffer.toml
and bias.toml). The core's nets that they read are its ports and gm_p, gm_n, gm_s1 and gm_s2. The
bias network's core current is the drop across Rs over that of a copy of Rs in the testbench at 60
uA. A figure that needs a device quantity inside the core comes from a testbench that instantiates
gm_stage, quad, if_load and the two Cx capacitors itself, so it stays on the schematic core. These
carry `schematic` in their names, except noise, whose name the noise_figure row reads. The buffer
sinks' threshold in compression_schematic comes from one sink finger in the testbench, held at the
sinks' operating point.

The static-LO testbenches replace balun_lo by two floating sources of plus and minus the LO peak
from vcm_lo, because the balun shorts DC across its secondary. The FFT measurement in
coqara/measure.py reads the raw files that the decks write; its tests use decks of the project's
own in tests/cases.
## Layout

The core (gm stage, the two Cx, the quad with its sources and the load) is drawn by
layout/mixer_core.py on the shared module layout/drawing.py, which reads the model, w, l and nf of
every device line in spice/, has Magic's device generators draw the units in one headless run, and
places rows, MIMs, tracks, trunks and labels with gdstk. The cell's own script only places its rows
and joins its nets, and later drawn cells will use the same module. `make layout` writes
build/layout/mixer_core.gds, and after a resize it draws the new sizes with no edits.
signoff/core.toml signs off the core alone: KLayout and Magic DRC, LVS, the row core_gain and the
pair capacitances below.

![Layout of mixer_core](doc/mixer_core.png)

Every row is its own mirror image about the vertical axis, with the p-side nets on the left and the
n-side nets on the right. The MIMs sit over resistor rows, whose wiring stays below met3, so each
Cx joins the gm pairs below it to the quad's sources above it over a few um.

| Row, bottom to top | Devices |
|---|---|
| replica | XMrep between two dummies |
| NMOS gm pair | XMin_p and XMin_n, A B B A B A A B with dummies at both ends (common centroid and mirror image) |
| PMOS gm pair | XMip_p and XMip_n, in the same order |
| gm-stage resistors under Cx | XRrep, XRg, XRcm and XRkeep_cm with dummies, under XCx_p and XCx_n |
| quad sources | XMsrc_1 and XMsrc_2 interleaved, dummies at both ends |
| quad | two rows of switch units in common centroid, dummies at both ends |
| keepers, RL and R_B under C_g | XRkeep_1, R_B and RL in matched order with dummies, XRkeep_2, under XCg_p and XCg_n |
| ML pair | XMcc_p and XMcc_n in common centroid (ABBA), dummies at both ends |
| C_C | XCc_p and XCc_n, each gate plate landing on its own ML gate track |

Every unit has its own tap ring, tied to vss (p-taps) or vdd (n-taps). Poly resistors are drawn as
series segments of at most 20 um (25 um under Cx), which LVS merges. The quad's drains (ifc) carry
li alone, so no met1 of ifc runs beside the gm_s strips.

| Figure of the drawn core | Value |
|---|---|
| Area | 14,778 um2 (86.1 by 171.6 um) |
| Extracted wiring capacitance, all nets | 1,109 fF |
| ifc_p, ifc_n | 80.0 fF, 77.2 fF |
| lo_p, lo_n | 22.2 fF, 22.2 fF |
| gm_s1, gm_s2 | 169.1 fF, 169.0 fF |
| gm_p, gm_n | 135.9 fF, 135.2 fF |
| rf_p, rf_n | 144.8 fF, 144.5 fF |
| PMOS gates, p and n | 112.7 fF, 112.1 fF |
| core_gain, least of three corners | 21.07 dB at ff_hot |

These are from `signoff run signoff/core.toml` on the core of commit f089d26 (the pairs testbench
and the report's figures). The capacitance of a net is the sum of every extracted capacitor on it,
as `python3 -m coqara.pairs` prints it. Of gm_p's total, 88 fF is extracted between the two plates
of XCx_p and so adds to Cx. The planted fault switch_on_wrong_phase gates one unit of XMsw_1p from
lo_n in a copy of the layout script, and LVS catches it.

The extracted netlist is flat. Nets at the level of mixer_core keep their names, but nets inside
the blocks do not: `xdut.xcore.xgm.pg_p` becomes `xdut.xcore.xgm_pg_p`, and
`xdut.xcore.xload.gate_p` becomes `xdut.xcore.xload_gate_p`. A testbench that must run on both
views probes only mixer_core's own nets.

### The I/Q core

layout/mixer_core_iq.py draws mixer_core_iq on the same module. The load group sits in the middle,
with the NMOS gm pair and the replica below it and the PMOS gm pair above it. The Q half is stacked
above the PMOS pair, and the I half is drawn as the Q half and reflected about the load group, so
each I net and its Q twin see the same wiring. Each half holds, from the middle outwards, its two
Cx over a row of gm-stage resistors, its quad sources, its two quad rows, its keepers, R_B and RL
under one C_g, and its C_C pair. The load group is one row of the four ML and the pb_load master,
I_p Q_p I_n Q_n M M Q_n I_n Q_p I_p between dummies. signoff/core_iq.toml signs it off alone, with
the row core_iq_gain and the capacitance of each differential pair and of each I/Q twin.

![Layout of mixer_core_iq](doc/mixer_core_iq.png)

| Figure of the drawn I/Q core | Value |
|---|---|
| Area | 26,266 um2 (85.9 by 305.7 um) |
| gm_p, gm_i1, ifc_i_p | 188.1 fF, 125.3 fF, 81.4 fF |
| Worst differential pair, worst I/Q twin | 4.2 %, 4.5 % (load pair gates) |
| core_iq_gain, least of three corners | 21.17 dB at ss_cold |

These are from the whole `signoff run signoff/core_iq.toml` of commit 3189e50.

### The buffer, the bias network and the assembled mixer

layout/if_buffer.py draws if_buffer with the followers nearest the core and the sinks above them,
each pair A B B A B A A B with dummies, and XRg_p and XRg_n beside the follower row. Each sink has
13 fingers, drawn as units of 3, 3, 3 and 4 with the 4-finger units in the middle, so the two
centroids sit 0.2 um apart. layout/bias_gen.py draws bias_gen with the beta multiplier's NMOS in
one row that is its own mirror image (S L K K D K K K K D K K L S between dummies, where D is
XMc_d, K XMc_k, L XMc_l and S XMr_sink), its PMOS pair interdigitated beside the servo's tail, the
servo pair and the two replicas' PMOS in common centroid, each mirror master beside its branches,
and XCd_rf, XCd_lo and XCd_sw over the resistors and the enable devices. signoff/buffer.toml and
signoff/bias.toml sign each off alone, with the rows buffer_gain and bias_startup.

![Layout of if_buffer](doc/if_buffer.png)

![Layout of bias_gen](doc/bias_gen.png)

layout/mixer.py assembles the macro mixer from the three drawn cells, bias_gen at the bottom,
mixer_core in the middle and if_buffer on top, centred on one axis. Every drawn cell writes its
trunks beside its GDS, and the assembly joins each net of spice/mixer.spice between cells by a
met3 runner in a channel on its side of the stack, reached from each trunk by a short met4 stub.
RF and LO leave the core sideways on met4 straight to the macro's edge. The two LO exits leave at
one height as mirror images and cross the core's RF, PMOS-gate and IF trunks on a met5 bridge over
a vss met4 shield, so neither LO net couples to a net of its own side or carries more load than
the other. The IF outputs leave at the top edge and the bias network's pins at the bottom. vdd and vss run the full height outermost
on both sides, joined by met5 straps across the macro. signoff/mixer.toml signs the macro off with
the row mixer_gain, and signoff/coqara.toml simulates it, extracted flat, in every whole-mixer
testbench. The planted fault buffer_bias_on_nb_sw wires the buffer's nb_buf trunk to the nb_sw
runner in a copy of the assembly script, and LVS catches it.

![Layout of the mixer macro](doc/mixer.png)

`make layout` also writes the macro's LEF abstract with Magic to build/layout/mixer.lef, taking the
pin order from spice/mixer.spice and marking vdd and vss as power and ground. The datasheet's On-chip
macro section gives each pin's position. `make antenna` runs Magic's antenna check with the kit's
rules on every drawn cell, which signoff does not run, and fails on any violation; it finds none.

## Model

model/coqara.va is a continuous-time Verilog-A model of everything behind the two baluns, and
model/coqara_model.spice places it behind the mixer's own balun_rf and balun_lo under the name
coqara, so a testbench runs it exactly as it runs the transistors. Its equations, per corner:

- The gm stage gives a drain current difference isat tanh(gm v_rf / isat), of which each drain
  passes half and a part `share` reaches the quad through Cx. Each gate has c_rf and g_rf.
- The quad steers that current by tanh(v_lo / v_k) out of ifc_p and into ifc_n. At each LO
  crossing it also passes a charge c_x v_d across the IF (its common sources, briefly tied to both
  IF nodes), which averages to a conductance of 2 f_LO c_x. The crossing's rate is taken from an
  internal node that follows tanh(v_lo / v_x) through t_x = 5 ps, not from ddt().
- Towards the LO peaks the ON switches near the edge of saturation, and the conductance that they
  put across the IF through the common sources, g_t cosh(v_lo / v_t), rises with the LO drive. It
  averages to g_t I0(A / v_t) at an LO amplitude A. A feedthrough g_ft, c_ft carries LO to the IF.
  Each LO gate has c_lo and g_lo.
- The load across ifc is 1/r_l0 and c_l, less g_n behind the R_B C_C high-pass (tau). Beyond a
  knee it draws i_l (sinh(v_d / v_l) - v_d / v_l) more, as the load devices leave saturation.
- Each buffer is a_buf behind r_out and c_out, and can pull its output down by no more than its
  sink current i_sink. The supply draws idd with en high.

The compression testbench fits every parameter from block testbenches of the corner that signoff
sets, through $SIGNOFF_HEADER and $SIGNOFF_NETLIST, so on the extracted core. The model testbench
fits the same way at small signal only: the first RF level and the first IF current, with no
amplitude limit (isat of 1 A, no knee and no g_t), which is all that the gain at 3 mV needs. Each
block testbench wires bias_gen and the blocks itself, with the 100 uA reference, and runs in a
folder of its own beside the others.

| Block testbench | Blocks | Parameters |
|---|---|---|
| fit_gm | bias_gen and gm_stage, its drains at AC ground (the drawn core has no gm drain port, so this one is on the schematic) | gm |
| fit_quad | bias_gen, mixer_core and if_buffer, the IF nodes at AC ground, LO static | v_k from the steering against a static LO, c_rf, g_rf, c_lo, g_lo, g_ft, c_ft |
| switching_N, limit_N, strong_lo_3 and strong_lo_6 | the same with 0 dBm LO through balun_lo, RF at three levels, an IF current at four levels, then the first IF current with 3 and 6 dBm of LO | share and isat from the IF current of the switching quad, i_l and v_l from the load with the LO running, c_x, g_t and v_t from the load's conductance at the three LO powers |
| fit_load | bias_gen, mixer_core and if_buffer on the testbench loads, LO static, an IF test current | r_l0, c_l, g_n and tau from 1 MHz to 1 GHz, v_x, the rest levels and idd |
| fit_buffer | bias_gen and if_buffer alone | a_buf, r_out, c_out; i_sink from fit_load's buffer supply |

The model testbench runs the model and the transistors through benches/model_conversion.sp (the
conversion testbench without the probes inside the core, which the model lacks). Its gain_error_db
is the model's gain less that of the extracted transistors, held by the locked row model_gain. The
compression testbench runs both through benches/compression.sp at each level, and its
p1db_error_db, the same for the 1 dB compression point, is held by the row model_compression
within 1 dB, since the blocker desense in the datasheet comes from the model. Its iip3_error_db,
the same for the two-tone IIP3, is set against 1 dB by the stretch row model_iip3. Each testbench
writes its decks, card and records in its own run folder and nothing that another testbench reads.

`make sweeps` runs the compression, model and lo_power testbenches at each locked corner, then
benches/model_sweep.sp on the compression testbench's card with plain ngspice: gain from 2.400 to
2.4835 GHz with the LO 100 MHz below, gain and LO-IF isolation against LO power at -6, -3, 0, +3
and +6 dBm beside the extracted transistors at the same powers, and the wanted tone's gain against
a blocker at 2.48 and 2.55 GHz. The records in doc/records name the run that made them, failed
points included.

The planted circuit fault lo_balun_ports_exchanged writes the LO balun's primary and centre tap
in the wrong order on its instance in a copy of spice/coqara.spice. The block testbenches wire the
LO and bias_gen themselves and do not see it, and model_gain catches it at every corner. The older
fault lo_centre_tap_on_rf wires balun_lo's centre tap to vcm_rf. With the tail-less stage and the
lower LO common mode, vcm_rf sits only about 40 mV under vcm_lo at tt and the switches work at
either, so the model's gain error stays inside 1 dB and model_gain does not catch the slip.
signoff/pending lists it as a miss.

