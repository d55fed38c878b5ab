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
       the resistors and must fail if_stability.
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
     - k_if and k_1ghz from the ifz_schematic bench at every corner. The crossings are listed as
       open.
   * - R5
     - The gain at ff_hot kept about 0.5 dB of margin.
     - serious
     - A 3.0 mA tail and the gain budget at ff_hot.
     - Row gain at every corner. The crossing at ss, 85 C and low resistance is listed as open.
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
     - enable bench, rows off_current, off_operating_point and enable_settling.
   * - R8
     - if_load had three-terminal resistors but no vss port.
     - minor
     - vss added to if_load.
     - The core's LVS, once the core is drawn (listed as open).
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
