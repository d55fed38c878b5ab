Design review
=============

The plan was reviewed before any design work. Each finding below has its failing case, its
severity, the fix that the first cut carries and the test or run that covers it. Figures are from
the schematic, and each names the run that gave it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The source followers drive 1 pF and put a negative input conductance on the IF nodes
       (-0.54 mS at 2.44 GHz by the review's hand figures), so the real part of the IF-node
       impedance went negative from about 2 GHz at every corner. Without the gate resistors the
       ifz testbench reads -16 to -49 ohm (the fault run of the whole sign-off run).
     - fatal
     - A 400 ohm res_high_po in series with each follower gate, and the buffers and bench loads
       in the stability budget.
     - ifz bench, rows if_stability and if_stability_mismatch. The fault no_gate_resistor removes
       the resistors and must fail if_stability. With the followers at 0.6 mA, since the
       current-reuse stage, it no longer does, and signoff/pending lists the miss.
   * - R2
     - The step bench had no step at tt, so it measured only the end of the RF burst there.
     - serious
     - A 100 mV step at every corner: 1.80 to 1.70 V at tt, 1.62 to 1.72 V at ss_cold and
       1.98 to 1.88 V at ff_hot, printed as step_mv.
     - step bench, row supply_step.
   * - R3
     - Only about 0.7 of the RF current reaches the quad, not 0.8.
     - serious
     - Cx of 2 pF, quad sources sized for about 6 mV of offset sigma, the share budgeted at 0.7.
     - rf_share from the share_schematic bench.
   * - R4
     - The k formula left out R_B seen through C_C and ML's output conductance, and k rises above
       the IF.
     - serious
     - G_p counted in k, a near 0.105, R_B C_C of 8 ns nominal (6.5 ns or more at the low-passive
       corner), k checked at 1 GHz.
     - k_if and k_1ghz from the ifz_schematic bench at every corner, and at the crossings in
       the crossings record (Crossings).
   * - R5
     - The gain at ff_hot kept about 0.5 dB of margin.
     - serious
     - A 3.0 mA tail and the gain budget at ff_hot. The first cut still kept only 0.8 dB there,
       which V1 below mends.
     - Row gain at every corner, and the crossing at ss, 85 C and low resistance in
       the crossings record (Crossings).
   * - R6
     - Headroom was checked at DC only, and the buffer sinks reach triode at the signal peak at
       ss_cold.
     - serious
     - Vds budgeted at the signal peak and a sink Vdsat under 0.1 V at ss_cold (71 mV in an
       operating point of the top cell at ss_cold).
     - The least Vds margins printed by the compression_schematic bench, row p1db.
   * - R7
     - With en low several nodes are set only by leakage, and a PMOS switch cannot pull an NMOS
       gate to vss.
     - minor
     - en_b from a two-device inverter clamps the NMOS mirror gates, vcm_rf and vcm_lo. The tail,
       the quad common sources and the gm drains also got 100 kohm keepers, since the first
       enable run showed them moving by 7 mV with gmin.
     - enable bench, rows off_current and off_operating_point.
   * - R8
     - if_load had three-terminal resistors but no vss port.
     - minor
     - vss added to if_load.
     - The core's LVS in signoff/core.toml.
   * - R9
     - The offset budget left out ML's current mismatch and the resistor heads.
     - minor
     - Both counted, RL 2.85 um wide.
     - Rows offset_lo_high and offset_lo_low, 30 samples at each corner.
   * - R10
     - -60 dBV was read as 1 mV peak, but dBV is referred to 1 V rms.
     - minor
     - The limit reads as 1 mV rms (1.41 mV peak).
     - The known-amplitude test of the FFT measurement.
   * - R11
     - A buffer gain of 0.8 V/V is above the body-effect ceiling.
     - minor
     - Budgeted at 0.75 V/V (0.79 V/V in a transient of the conversion testbench at tt).
     - Row gain.

Review of the first cut
-----------------------

The landed first cut was reviewed by reading its netlists, testbenches and whole run. Each
finding has its failing case, its fix and the run or row that covers it. Figures name the
testbench and corner that gave them (`signoff sim signoff/crossings/coqara.toml`, whose corners
are the locked ones and the three crossings).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - Gain at ff_hot was 16.79 dB against 19.48 dB at tt, and 15.1 dB at ff, 85 C, 1.62 V.
       k fell from 1.87 to 1.63, because ML and the tail carried fixed fractions of the
       reference while RL0 and gm moved with the corner and the temperature.
     - serious
     - A constant-gm core on res_high_po_2p85 feeds the tail and ML, so gm RL and gmL RL0 hold.
       The schematic gain now runs from 18.7 dB (ff, 85 C, 1.62 V) to 22.8 dB (ff, -40 C, high
       passives), k_if from 1.78 to 1.94 and k_1ghz from 1.88 to 2.32 over the corners and
       crossings. The supply dependence at ff is split in the design notes. The core has its
       own start-up circuit.
     - Rows gain, k_if, k_1ghz, the project's gain_low_supply (1.62 V at every corner), startup
       and enable_start. The crossings record (Crossings).
   * - V2
     - The gm drains sat at 0.50 V at ss_cold, so the gm pair kept 0.25 V of Vds there.
     - serious
     - pfet_01v8_lvt loads at L = 0.35 um. The drains sit at 0.81 V at ss_cold and the RF share
       rose from 0.68 to 0.72 at tt. compression_schematic now prints the gm pair's margin, and
       the design notes say which group sets P1dB (ML, at every corner).
     - Row p1db and the margins of compression_schematic.
   * - V3
     - The conversion, compression, ifz and noise testbenches read device quantities inside
       mixer_core by instance path, which fail once the core is extracted.
     - serious
     - Whole-mixer testbenches probe only mixer_core's own nets. Device quantities come from
       share_schematic, compression_schematic, ifz_schematic, enable_schematic and noise, which
       open the core into its schematic sub-blocks.
     - The whole run with the core extracted, every testbench printing every figure.
   * - V4
     - LO-IF isolation read 142 dB and LO-RF 195 dB without mismatch, since only mismatch and
       the drawing can set them on a symmetric schematic.
     - serious
     - The pairs are drawn as mirror images where the quad's crossing allows, and the pairs
       testbench prints each pair's extracted capacitance (within 1.15% of each other in the
       whole run of signoff/core.toml). The
       extracted core reads about 63 dB of LO-IF isolation.
     - Rows lo_if_isolation and lo_if_isolation_mismatch on the extracted core, and the stretch
       row pair_balance of the core's configuration.
   * - V5
     - The gm/ID tables used one 5 um finger, and devices landed off their intent.
     - minor
     - Tables at 31 finger widths. Every gm/ID-sized device lands within 0.03% of its intent.
     - make check-size in CI, make check-landing by hand.
   * - V6
     - The decks redefine the sub-blocks of mixer_core, and ngspice keeps the first copy.
     - minor
     - With the core drawn, signoff supplies mixer_core as the extracted netlist, and the run
       folder's cells.spice shows it (see the design notes).
     - The whole run's logs.
   * - V7
     - power_mw counted the 100 uA reference twice.
     - minor
     - Power is the supply current alone times Vdd.
     - Row power.
   * - V8
     - The README said that the conversion testbench puts 5 mV peak at the gates.
     - minor
     - The README gives the 3.03 mV peak differential that the gates see at tt, which
       conversion prints as gate_rf_mv.
     - gate_rf_mv of the conversion testbench.
   * - V9
     - The drawn core oscillated in common mode at 21 to 24 GHz behind the baluns, which cost
       6.6 dB of gain at tt.
     - serious
     - A 2 kohm res_high_po in each centre-tap feed.
     - Row gate_oscillation, from cm_spur_mv of the conversion testbench.

Second review of the plan
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - M1
     - The model's load and buffer are linear, and its only amplitude limit is the gm stage's
       tanh. Fitted from the gm block at 3 mA and 17 mS, that tanh compresses near 125 mV peak,
       about 10 dB above the transistors, so blocker desense taken from it would be optimistic.
     - serious
     - The load carries a knee, i_l (sinh(v_d / v_l) - v_d / v_l), fitted to its compression
       under an IF test current with the LO running, and each buffer output can sink no more
       than its sink current. The gm stage's tanh is fitted to the IF current of the switching
       quad at five RF levels. The model testbench compares the model's P1dB with the
       transistor compression testbench at each corner.
     - p1db_error_db of the model testbench, row model_compression (within 1 dB at every
       corner); the desense record of make sweeps comes from the same model.
   * - M2
     - A load fitted against a static LO leaves out the switching quad's own loading of the IF.
       At tt the IF impedance at 100 MHz falls from 3824 to 3021 ohm with the LO running, and the
       first model read 1.40 dB above the extracted transistors and its P1dB 2.93 dB low.
     - serious
     - The crossing charge c_x and the load's limit are fitted with 0 dBm of LO running through
       balun_lo.
     - gain_error_db of the model testbench, row model_gain at every corner.

Review of the next generation
-----------------------------

The plan for the later work (the current-reuse gm stage, the I/Q pair, the drawn buffer, bias
network and assembled mixer, and the CI time) was reviewed against the landed netlists, the
landed whole run and crossings and the gm/ID tables, by hand. N2 is closed by the current-reuse
stage, and N1 and N4 by the I/Q pair and its drawn core. The buffer, the bias network and the
assembled mixer are drawn, and signoff/coqara.toml runs on the extracted mixer.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - An I/Q channel gets about half the RF current. Scaled from the landed extracted chain it
       reads 16.6 dB at tt, 15.7 dB at ss_cold and 15.2 dB at ff, 85 C, 1.62 V, under the limit.
       A larger Cx does not help (3 pF moves each share from 0.391 to 0.393).
     - fatal
     - Closed. Each quad runs at half the current with switches of half the width and twice RL,
       on the current-reuse stage, and the core is drawn as two mirrored halves. Before drawing, a
       28-finger stage met 18 dB a channel with doubled gm-drain wiring on the schematic (21.81 dB
       at ss_cold, 19.61 dB at ff, 85 C, 1.62 V). The drawn core then gave more gain than that
       budget and P1dB became the binding row, so the pair went back to the single mixer's stage
       with load units of 9 um (Design notes, P1dB under its limit on the larger stage).
     - The whole run of commit 7296b30 on the extracted core: iq_gain 20.86 dB or more a channel,
       iq_gain_low_supply 19.29 dB or more, iq_p1db 34.8 mV or more, core_iq_gain 20.86 dB or more,
       and the crossings of the pair (Crossings, I/Q pair).
   * - N2
     - The reuse stage has no tail. A diode replica sets its current only at Vds = Vgs, while the
       pair sits at vdd less the PMOS Vsg, so the stage would carry 1.9 mA at ss_cold and 6.2 mA
       at ff_hot against 3.3 mA at tt.
     - serious
     - Closed. vcm_rf comes from a servo in bias_gen that holds a replica of one finger of each
       device (the NMOS in the core beside the pair, the PMOS diode in bias_gen) at the core's
       current. The pair sits at the replica's Vds, so each side carries 19.6 times the replica.
     - The stage comparison of 2026-12-22 (Design notes, The reuse stage against the NMOS-only
       stage): at equal stage current at tt (2.36 mA)
       the reuse stage carries 1.57 mA at ss_cold and 3.43 mA at ff_hot, against 1.59 and 3.43 mA
       for the landed tail, and 3.18 to 3.35 mA at the crossings. The whole run of commit f089d26 reads a servo phase
       margin of 92.6 degrees or more and a start-up of 514 ns or less at the locked corners,
       and the crossings 91.5 degrees and 435 ns (Crossings).
   * - N3
     - The planned CI cuts left the costliest items alone. The extracted compression and the model
       testbench, which repeated it, were 2,800 of the 5,300 core-seconds of the four costliest
       items.
     - serious
     - Closed with W1 below.
     - The clean-clone CI time in W1.
   * - N4
     - The image-rejection budget left out ML's current mismatch, about 2.1% of k between the
       channels, so an ideal IF combiner would give about 36.5 dB at one sigma and 27 dB at three.
     - minor
     - Closed. The four ML devices and a pb_load master in the core are units of one
       common-centroid group, and the I and Q halves of the core are mirror images about it.
     - Row iq_image_rejection_mismatch: 38.1 dB or more over the 10 samples at tt in the whole run
       of commit 7296b30, and iq_image_rejection 50.9 dB or more at the corners, where the drawn
       core leaves a phase error of -0.26 to -0.28 degree.

Review of the landed design
---------------------------

The landed design was reviewed by reading its netlists, layout, testbenches, waveforms and the whole
run of a clean clone. W2, W3 and W4 were taken up with the current-reuse gm stage and the compact
core. W2 and W4 are closed, and W3 is closed for the gain it cost while its 1.2 dB target stays
unmet after three recorded attempts.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - CI took 31 to 32.5 min on a clean clone against its 30 min aim, and 168 core-minutes. The
       extracted compression took 430 to 460 s a corner, the model testbench repeated it, and the
       faults check took 913 s, mostly the model fault's compression.
     - serious
     - Closed. The transistor compression runs once per corner in the command testbench compression,
       which fits the model beside its levels and prints p1db_mv and p1db_error_db. The gain
       comparison is the model testbench, with a small-signal fit, and lo_centre_tap_on_rf is
       aimed at it. Levels and fit transients are decks of their own, side by side on one thread
       each. Conversion runs settle 50 ns before a 50 ns window, and the RF transients run at a
       10 ps step, both set by make timestep. No row, corner, sample or fault was removed.
     - A fresh-clone `time bash .ci/run` of commit 77774ac with an empty HOME on this 8-core
       machine: 14 min 14 s and 81.7 core-minutes of user time, both configurations SIGNOFF PASS.
       The whole coqara run's spec check took 551 s and its faults 174 s. That is within the
       goals of 20 min and 90 core-minutes that leave room for the I/Q pair. A second fresh-clone
       run, of commit abd55a9 (the same circuits, testbenches and code, with comments, records and
       documents changed), took 18 min 12 s and 104.7 core-minutes with identical figures. Between
       the two, one conversion run of the extracted core alone went from 36 s to 48 s of CPU on
       this machine, so the core-minutes follow the host by a third, and 82 core-minutes leave too
       little margin for it. With the I/Q pair, the drawn buffer and bias network, the assembled
       mixer extracted flat in every whole-mixer testbench and the two-tone and input testbenches
       in compression, a fresh-clone `bash .ci/run` of commit a9b6d83 with an empty HOME took
       17 min 54 s and 104.6 core-minutes of user time (plus 2.1 of sys), within the aims of
       30 min and 180 core-minutes for the whole CI. The coqara run takes the most, its spec
       check 426 s, and within it the compression testbench, whose two-tone decks run 250 ns on
       the flat mixer at each corner.
   * - W2
     - The least gain on the extracted core is 16.98 dB at ff_hot and 1.62 V (gain_low_supply)
       and at the crossing ff, 85 C, 1.62 V, under 1 dB above the limit.
     - serious
     - Closed. The current-reuse gm stage at 2.4 mA at tt and the compact core.
     - The whole run of commit f089d26: gain 21.33, 21.16 and 21.07 dB at tt, ss_cold and ff_hot,
       gain_low_supply 20.42, 21.16 and 19.22 dB, and 19.22 dB at the crossing ff, 85 C, 1.62 V
       (Crossings). The design target of 21 dB at 1.62 V is not reached at tt and ff_hot.
       More stage current would take P1dB at ff_hot, now 35.16 mV, under its 35 mV target
       (Design notes, Gain traded for P1dB).
   * - W3
     - The core loses 2.0 to 2.4 dB to extraction. It is a 95 by 277 um column with the two Cx in
       a band of their own, so gm_s carries 188 fF and gm_p 156 fF of extracted wiring.
     - serious
     - Closed for the gain. The core is 86.1 by 171.6 um (14,778 um2), with each Cx over the gm
       stage's resistors between the gm pairs and the quad's sources, and C_g over RL and R_B.
       The target of 1.2 dB is not reached after three recorded attempts: the first floorplan of
       the new devices lost 2.50 dB at tt, the compact core 1.68, 1.98 and 1.40 dB at tt, ss_cold
       and ff_hot, and the same with the load gates kept local 1.55, 1.88 and 1.26 dB. Deleting
       groups of extracted capacitors showed that most of what is left sits in the devices' own
       strips (about 5.7 fF of gm to vss a side in the NMOS pair and 10.9 fF of gm to vdd in the
       PMOS pair) and the Cx bottom plate.
     - The whole run of commit f089d26: extraction loss 1.54, 1.84 and 1.26 dB; gm_s carries
       169 fF and gm_p 136 fF, of which 88 fF lies between the Cx plates (pairs testbench of
       `signoff run signoff/core.toml`).
   * - W4
     - The gm pair is drawn ABAB, so a gradient along the row leaves a systematic difference
       between its devices, while the quad and ML are common-centroid.
     - minor
     - Closed. The NMOS and PMOS gm pairs are each drawn A B B A B A A B with dummies at both
       ends, common centroid and mirror image at once.
     - The core's LVS, and pair_balance: gm 0.55 %, rf 0.23 %, PMOS gates 0.53 %, ifc 3.58 %
       (`signoff run signoff/core.toml`).
   * - W5
     - signoff's spec/table.md, spec/values.csv and `signoff sim` call every coqara row "met on the
       schematic", although every run folder's cells.spice holds the extracted mixer_core.
     - minor
     - Closed. The README says where signoff's label differs, and the results table, the records and the
       datasheet keep tagging each figure from its testbench. Nothing fails, so it is no pending
       row.
     - The README's Results section.
   * - W6
     - coqara/tables.py bounded each ngspice run by a time-out in seconds.
     - minor
     - Closed. The time-out is gone. Each sweep point has ngspice's own iteration limits, written in the
       deck, and a run that fails ends as any failed run does. The unit tests' ngspice runs lost
       their time-outs too.
     - make check-size in CI.
   * - W7
     - On a fresh clone `make bench BENCHES=conversion` printed every row "not measured", since
       build/layout/mixer_core.gds did not exist.
     - serious
     - Closed. make bench installs the Python package and draws every cell before its testbenches. The
       model and compression testbenches compile the model themselves.
     - `make bench` on a fresh clone of commit 77774ac with an empty HOME: it installed the
       package, drew the core and ran all thirteen testbenches at tt in 8 min 10 s, every one
       printing its figures and 24 rows met.
   * - W8
     - The model's gain rose with LO power up to +6 dBm at every corner, while the extracted
       transistors fall above 0 dBm (18.79, 18.58 and 17.97 dB at 0, +3 and +6 dBm at tt).
     - serious
     - Closed. The ON switches' output conductance at strong LO drive, g_t cosh(v_lo / v_t), is in the
       model, fitted from the load at 0, 3 and 6 dBm. make sweeps runs the extracted transistors
       at -6, -3, 0, +3 and +6 dBm beside the model at each corner, and the datasheet compares
       them.
     - doc/records/lo_power.csv of make sweeps. The model follows the transistors within 0.2 dB at
       every LO power at tt and ff_hot and up to 0 dBm at ss_cold. At ss_cold it reads 0.29 dB low
       at +3 dBm and 2.40 dB low at +6 dBm, where the switches leave saturation, so the datasheet
       gives the transistors' LO-power figures and says why.
   * - W9
     - The model's gain rose from the lowest RF level to the next, by 0.11 dB at tt and 0.25 dB at
       ss_cold, though nothing in its equations expands.
     - minor
     - Closed. The crossing term took abs(ddt()), which rectified the trapezoidal rule's ringing into IF
       conductance that followed the step pattern. The crossing's rate now comes from an internal
       node that follows it through t_x.
     - doc/records/compression.csv of make sweeps: the model's curve at the landed ten levels
       falls monotonically at every corner (18.678, 18.656 and 18.606 dB at the first three
       levels at tt), and the row model_compression.

Review of the drawn mixer
-------------------------

The landed mixer, with the buffer, the bias network and the assembly drawn, was reviewed by reading
its netlists, layout, configurations, records and the whole runs of both tops. Each finding below
is closed by the run named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - No planted circuit fault moved a figure of the model, and two of the three circuit faults
       of signoff/coqara.toml (no_gate_resistor, lo_centre_tap_on_rf) were missed.
     - serious
     - Closed. Two slips in the single mixer's circuit: quad_drains_uncrossed, one drain of the
       quad's second pair on the wrong IF node in the netlist and the drawn core, aimed at
       offset_lo_high; and lo_balun_ports_exchanged, the LO balun's primary and centre tap in the
       wrong order on its instance in coqara, which the model's block testbenches do not see,
       aimed at model_gain. The two older faults stay in as listed misses, and the design was not
       weakened for them.
     - The faults check of `signoff run signoff/coqara.toml`. On patched copies, offset_lo_high
       read -958 and -774 mV at tt and ss_cold and -913 to -812 mV a sample at ff_hot, and
       model_gain 100.3, 89.8 and 91.6 dB at tt, ss_cold and ff_hot (Design notes, Planted
       faults that bite).
   * - P2
     - Both larger-channel offset readings of the I/Q pair sat at the limit: 40.79 and -38.82 mV
       at ss_cold, and beyond it at the crossing ff_cold_high.
     - serious
     - Closed. Mismatch run one group at a time put almost all of each channel's sigma on the
       I/Q quad sources, so they are drawn at L = 0.7 um with 1.6 times the area and a lower
       gm/ID, on the same nb_sw master. The load pair units, worth about 1%, stay as they are.
     - The whole run of commit 3189e50: iq_offset_lo_high -28.02 mV and iq_offset_lo_low 27.39
       mV at worst (ss_cold), each channel's rows 23.62 mV or less, image rejection 40.99 dB or
       more over 10 samples. At ff_cold_high -31.18 and 30.53 mV on commit 7ec825b (Design notes,
       The pair's offset on the stricter reading).
   * - P3
     - The gain collapsed with a strong LO: at ss_cold 20.84 dB at 0 dBm and 13.54 dB at +6 dBm,
       and 0.97 dB lost at ff_hot, since the ON switches reached triode at the LO peaks.
     - serious
     - Closed. vcm_lo is about 0.2 V lower (XRv_lo drops 0.17 V in place of 0.35 V), which keeps
       the switches saturated at +6 dBm, also with the IF nodes of the low-gain mode, and keeps
       the quad sources' Vds at -6 dBm. The project's row lo_drive_loss holds the +6 dBm point.
     - lo_drive_loss in the whole run of commit 3189e50: -0.60, -0.78 and -0.94 dB at tt,
       ss_cold and ff_hot. The LO-power record of make sweeps and the datasheet's LO power
       section (Design notes, Gain that collapsed with a strong LO).
   * - P4
     - The assembly cost about 10 dB of isolation against the core alone: LO-RF 66.8 against
       78.6 dB and LO-IF 56.6 against 65.8 dB.
     - serious
     - Closed. Extraction and edited copies of the extracted netlist showed two paths: the lo_n
       exit ran beside a vss strap, so the LO nets were loaded unequally and the balun put LO
       common mode on vcm_lo, and each LO exit crossed its own side's RF, PMOS-gate and IF
       trunks. Both exits now leave at one height and cross the core's trunks on a met5 bridge
       over a vss met4 shield.
     - The whole run of commit 3189e50: lo_if_isolation 65.83 dB and lo_rf_isolation 77.12 dB
       at worst (Design notes, The rest of the assembly's LO leakage).
   * - P5
     - Several records described a superseded circuit: the crossings predated the drawn buffer
       and bias network, the time-step record was run on the tail stage, the README's conversion
       row gave 3.03 mV at the gates where the run read 3.75 mV, and the model's defaults
       belonged to the old buffer.
     - minor
     - Closed. The crossings of both tops and make timestep were rerun on the current design,
       the README's figure now comes from the run, and the model's defaults are those of the
       drawn buffer (idd 5 mA, i_sink 0.6 mA).
     - The crossings record (Crossings) and the time-step record of make timestep, both on commit
       3189e50.
   * - P6
     - make stages built a worktree of an old commit and edited devices that the product no
       longer has, and its record came from a tree with uncommitted changes. The testbench
       wires_iq_schematic was read by no row.
     - minor
     - Closed. coqara/stages.py, the target and its record are retired, and their figures are
       kept in the design notes with the run that made them. wires_iq_schematic is dropped, with
       a note of what it showed.
     - Design notes, The reuse stage against the NMOS-only stage, and Checks met on the way with
       the pair.
   * - P7
     - signoff/pending and the README cited project documents by path and number.
     - minor
     - Closed. They cite documents by title and section.
     - signoff/pending and the README.
   * - P8
     - The row enable_settling took the IF output's final value 180 to 200 ns after en, so it
       never saw the later drift.
     - minor
     - Withdrawn, with settle_ns; the documents say the output does not settle within 200 ns.
     - signoff/pending.
