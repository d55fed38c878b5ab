# Design notes

Each failure met while building the first cut, with its cause and fix. Figures come from
`signoff sim signoff/coqara.toml BENCH --corner ... --samples 0` on the schematic at the time, or
from an operating point of the top cell at the same corner.

## Bias branches that followed the supply

The first bias_gen fed every branch from one pfet_01v8 master at L = 0.15 um. The tail then
carried 1.96 mA at ss_cold and 5.3 mA at ff_hot against 3.2 mA at tt, and the power at ff_hot
was 24 mW.

- Cause: at L = 0.15 um the PMOS has a gm/gds near 9, so a branch whose drain sits 0.3 V away
  from the diode's Vsd is off by tens of percent, and that Vsd moves with supply and corner.
- Fix: the NMOS-master branches now hang from their own PMOS diode at L = 1 um (gm/gds near 370).
  The tail holds 2.78 to 3.10 mA over the three corners.

## The PMOS threshold rises steeply with length

pfet_01v8 needs a Vsg of 1.11 V at L = 0.35 um and 1.13 V at L = 0.5 um for a gm/ID of 10 at tt,
against 0.84 V at L = 0.15 um (reverse short-channel effect).

- Consequence: the gm-stage drain loads must stay at L = 0.15 um for headroom, and their low
  output resistance (1.7 mS each) costs RF share. Even so the gm drains sit at 0.50 V at ss_cold,
  under the plan's 0.75 V. The gm pair keeps 0.25 V of Vds there. This is left for the corner
  work.
- ML and its master moved to L = 0.35 um, where the mirror holds (next note).

## Too little load boost

The first cut gave k = 1.45 at tt against the intended 1.9.

- Cause: ML at L = 0.15 um carried 31 uA, not 42 uA, because its Vsd (0.55 V) differs from the
  master diode's (0.85 V) and its gm/gds is near 9. The C_C divider against ML's gate also
  lowered b.
- Fix: ML and the pb_load master at L = 0.35 um, C_C raised to 0.3 pF, R_B to 27 kohm
  (8 ns nominal, so the low-passive corner keeps 6.5 ns or more). ML is sized at 0.046 mA at the
  tables' 0.9 V of Vsd and carries 0.043 mA in place, a = 0.104. k is now 1.85 at tt and 2.28 at
  ss_cold.

## Mirror outputs 10% low

The tail drew 2.7 mA, the quad sources 0.37 mA and the sinks 1.12 mA.

- Cause: the outputs sit at 0.25 to 0.35 V of Vds while their diode masters sit at 0.75 to 0.8 V.
- Fix: 66 tail fingers, 9 per quad source and 26 per sink against one finger of each master.
  The sizing targets give the current at the tables' 0.9 V, so the netlists carry 3.3, 0.45 and
  1.3 mA there.

## Common-mode replicas

The plan puts a diode at the stage's density above a copy of its current source. Fed from a
PMOS branch, that stack has two current sources in series, so the copy's Vds is set by their
mismatch and not by design.

- Fix: the diode sits above a res_high_po resistor that carries the branch current, so each
  current source below the stage keeps about I R of Vds (0.29 V at the tail at tt, 0.25 V at
  ss_cold).

## Nodes left to leakage when disabled

With en low, the tail moved by 0.4 mV, the quad common sources by 7 mV and the gm drains by
6.5 mV when gmin changed tenfold.

- Cause: each of these nodes touched only off devices.
- Fix: 100 kohm res_high_po keepers from the tail and the quad common sources to vss and from
  the gm-stage midpoint to vdd. They cost 3 to 9 uA each when enabled. The largest move is now
  3.4 uV.

## Gain at ff_hot

The gain at ff_hot was 15.9 dB before the load and mirror fixes and is 16.7 dB after them, with
19.4 dB at tt. The row gain is held on the extracted core, so the margin at ff_hot is still too
small for extraction. This is left for the corner work.

## Bench faults

- ngspice reports a BSIM4 device's vds and vdsat at the operating point only, so the first
  compression run read margins of zero. The margins are now Vds less Vgs - Vth from node voltages,
  with Vth (body effect included) from the operating point.
- The compression levels stopped at 60 mV at the gates, short of the 1 dB point at ff_hot. The
  levels now reach about 100 mV.
- The first ifz deck took k from |Z|, so the IF-node capacitance read as a fall of k to 0.51 at
  1 GHz. k is now 1 / (R_L0 Re Y) per side, which leaves the capacitance out.
- The conversion testbench added the 100 uA reference to the supply current, which already
  carries it, so power_mw read 12.28 mW at tt against 12.10 mW drawn from Vdd. Power is now the
  supply current alone.
- The static-LO testbenches first held each gate 0.3 V from vcm_lo, short of the 0.38 V peak that
  the conversion testbench shows at tt. They now use 0.38 V.
- The planted fault's patch stopped applying after a comment in if_buffer changed, since its
  context lines had moved. It now carries one line of context. A patch that no longer applies
  fails the faults check of the whole run.
- In ngspice's control language `$&index.raw` reads as one variable name, so the file names are
  written `{$&index}.raw`. A vector made with `let` in the operating-point plot is not seen after
  a transient, so the level counter is made before the first analysis.

# Corners and the drawn core

Failures met while closing the corners and drawing the core. Unless a note says otherwise, the
figures come from `signoff sim signoff/crossings/coqara.toml BENCH --corner C --samples 0`, whose
corners are the three locked ones and the three crossings. They were run on the schematic, with
the sub-blocks' estimated wire loads, until the core had its layout key, and on the extracted core
after.

## Gain that followed the resistor corner and the temperature

The first cut read 24.4 dB at ff, -40 C with high passives and 15.1 dB at ff, 85 C, 1.62 V with
low passives, a spread of 9 dB.

- Cause: the tail and ML carried fixed fractions of the 100 uA reference. gm RL of the input
  pair ran from 16.5 (ss, 85 C, low passives) to 33.1 (ff, -40 C, high passives), and gmL RL0
  from 0.45 to 0.77, which moved k from 1.6 to 2.5 on top.
- Fix: a constant-gm core in bias_gen, a beta multiplier on res_high_po_2p85 (the width of RL),
  feeds the tail master, the vcm_rf replica and the pb_load master. gm RL now runs from 21.6 to
  26.3 and gmL RL from 0.56 to 0.63 over the six cases, k_if from 1.78 to 1.94 and k_1ghz from
  1.88 to 2.31. The schematic gain runs from 18.7 to 22.8 dB.
- The tail and the load current now rise with temperature (the tail carries 2.2 mA at ss_cold,
  3.2 mA at tt and 4.7 mA at ff_hot). The power row holds at tt only, and the gm drains keep
  their headroom because the loads are diodes for the common mode.

## The beta multiplier at L = 0.15 um

The first constant-gm core used devices at the gm pair's own length. Its gm R ran from 0.71 at
ss_cold to 0.94 at ff, -40 C, high passives, so the gain spread barely shrank.

- Cause: drain-induced barrier lowering. XMc_k sat at 0.32 V of Vds at ss_cold and XMc_d at
  0.82 V, so the K = 4 ratio was not what the loop saw.
- Fix: XMc_d and XMc_k at L = 1 um with the W/L of a gm pair finger, the PMOS mirror at
  L = 2 um. gm R now stays within 0.85 to 0.92.

## Start-up that held the core at a second state

At ss_cold the first start-up circuit left the core at 0.1 uA.

- Cause: the kick device ran from pc to nb_c. Once on, it tied the two gates together, and the
  PMOS diode and the NMOS diode in series across 1.62 V rested at 0.61 V each, under both
  thresholds.
- Fix: the kick device pulls pc to vss. The startup testbench ramps the supply over 1 us with en
  tied high and reads 54 to 113 uA of core current at the six cases. With the kick device's gate
  tied to vss in a copy, the same testbench read 0.001 uA at tt, so the row startup would fail.

## A start-up circuit that never let go

At ff, -40 C, high passives the core carried 25% more than its neighbours, with su at 0.89 V.

- Cause: the sense device (1 um wide at L = 0.5 um) could not pull su below the kick device's
  threshold against the pull-up (L = 4 um), which is strong at the fast cold corner.
- Fix: the sense device is 4 um wide and the pull-up 8 um long. su now sits under 15 mV at every
  case.

## Gain that moved with the supply at ff

At ff, 85 C, low passives the first cut lost 1.65 dB between 1.98 V and 1.62 V.

- Cause: the gm drains sit a PMOS Vsg below vdd, so the whole supply step lands on the gm pair,
  whose Vds fell from 0.93 to 0.61 V. Its gm fell from 15.4 to 14.2 mS (0.7 dB) and its gds rose
  by 15%. The tail mirror lost 6.5% of its current, because its output followed the vcm_rf
  replica down by 37 mV of Vds. k fell with ML's current.
- With the constant-gm core, the same case lost 1.77 dB between 1.98 V and 1.62 V (20.59 to
  18.72 dB on the schematic). Split by the conversion transient's node voltages: 0.85 dB in the
  input pair's RF current (the core current falls 4.4% with the supply and the pair's Vds
  shrinks), 0.1 dB in the RF share, 0.62 dB in the IF transimpedance (ML's current and k) and
  0.2 dB in the buffer. The long core devices halved the core's own supply sensitivity (8% at
  L = 0.5 um). The project's row gain_low_supply holds the gain at 1.62 V at every corner.

## gm drains low at ss_cold

The gm drains sat at 0.50 V at ss_cold, so the gm pair kept 0.25 V of Vds.

- Cause: pfet_01v8 at L = 0.15 um needs 1.10 V of Vsg at 1.5 mA there.
- Fix: the loads are pfet_01v8_lvt at L = 0.35 um, which needs 0.82 V at ss_cold. The drains sit
  at 0.81 V there and the pair keeps 0.58 V of Vds. Its gds also fell from 1.5 to 0.7 mS at tt,
  and the RF share rose from 0.68 to 0.72.

## Which group sets P1dB

compression_schematic prints each group's least Vds margin at the 1 dB point. The load pair ML
leaves saturation at the signal peak at every corner and crossing (-192 to -274 mV), so ML sets
P1dB everywhere. At ss_cold the quad switches also reach their edge (-2 mV) and the buffer sinks
keep 46 mV. The gm pair keeps at least 136 mV (ss, 85 C, low passives). P1dB runs from 37.1 mV
(ff_hot) to 50.9 mV (ss_cold).

## The extracted core oscillated at 21 to 24 GHz

The first extracted core read 14.2 dB at tt against 20.8 dB on the schematic.

- Cause: the gates of the gm pair swung 1.2 V peak to peak in common mode at 21 GHz (24 GHz
  with the wiring capacitance left out). The gm pair and the quad are source followers for the
  common mode, whose capacitive source nodes give a negative input resistance behind the balun's
  secondary inductance, and the centre taps sat on 2 pF of decoupling. The schematic's smaller
  node capacitances kept it just stable. Removing every extracted wiring capacitor did not help,
  so wiring was not the cause.
- Fix: a 2 kohm res_high_po between each decoupling capacitor and its centre tap. It carries no
  current, and the centre tap is a virtual ground for the differential signal. The extracted core
  then read 18.8 dB at tt. The conversion testbench now prints cm_spur_mv, the largest
  common-mode tone from 10 to 100 GHz at the RF gates, the LO gates and the quad sources (0.6 mV
  at tt, 487 mV in the oscillating core), and the row gate_oscillation holds it under 10 mV.

## Wiring loads on the RF nodes

Before drawing, the schematic was run with the wire loads raised to 80 fF on each gm drain,
40 fF on each quad source and 60 fF on each ifc. The gain at ff_hot fell from 20.6 to 18.0 dB.
Each load alone cost 0.68, 0.28 and 0.03 dB, so the gm drain and the quad source together cost
more than their sum.

## Nets inside the drawn core

The extracted netlist names a net inside a sub-block by its flattened path (xgm_tail for
xgm.tail). The enable testbench read xgm.tail, xgm.cmfb and xload.gate_p, which would fail on
the extracted core.

- Fix: enable reads the nets at the mixer_core level, and enable_schematic opens the core into
  its schematic sub-blocks and reads the nets inside them, under the row
  off_operating_point_core.

## gm/ID tables on a bin edge

The devices landed up to 6.2% off their gm/ID intent (the input pair at -6.19%, the switches at
-4.33%), as an operating point of each device alone at tt at its intended current showed
(`make check-landing`).

- Cause: the models are binned on W/nf, with edges at 0.42, 0.55, 1, 3, 5 and 7 um. The tables
  were swept with one 5 um finger, exactly on an edge, which ngspice puts in the 3 to 5 um bin.
  That overstated the current per um of nfet_01v8 at L = 0.15 um by 13 to 23% against the wider
  fingers in use.
- Fix: the tables are swept at 31 finger widths from 0.42 to 100 um, every bin edge among them,
  and `make size` solves for the finger width that carries each device's current. Every
  gm/ID-sized device now lands within 0.03% of its intent. The switches grew from 69.2 to
  89.9 um.

## Which netlist the whole-mixer testbenches simulate

The decks include spice/coqara.spice, which pulls in mixer_core and its sub-blocks, and signoff
supplies its own copy of each listed cell. On the schematic, ngspice warned of redefined
gm_stage, quad and if_load and kept signoff's copies. With the core drawn, each run folder's
cells.spice opens with `* mixer_core, extracted by Magic` and a flat mixer_core, and run.log
holds no redefinition warning, since the deck's sub-blocks are then defined once and used by
no instance. This was read in the conversion run folders of the crossings.

## Via cuts off the manufacturing grid

The first drawn core failed both DRC decks: KLayout reported via.1a_a and via.1a_b, Magic
via.1a+2*via.4a and via.5a-via.4a, over a hundred times in all.

- Cause: the layout script spread the track centres evenly without snapping, so the via cuts came
  out 0.145 or 0.155 um wide.
- Fix: every cut centre is snapped to the 5 nm grid before the square is drawn. LVS matched at
  the first try.

## Testbenches and checks met on the way

- After `make size` rewrote the follower lines of if_buffer, the planted fault no_gate_resistor
  no longer applied, and the whole run failed its faults check. The patch was made again against
  the resized lines. Both fault patches carry exact lines, so a resize of if_buffer or a change
  to the unit loop of layout/mixer_core.py means making them again.
- signoff skips a testbench that no row reads, so the first whole run with the schematic block
  testbenches printed no rf_share and no margins. The project's rows gm_pair_headroom (binding),
  rf_share and gain_schematic (stretch) now read them.
- The comments on the new bias devices first quoted design values (1.05 kohm for XRs, gm/ID 10
  for the core's PMOS mirror). An operating point at tt read 0.94 kohm and gm/ID 8.2, and the
  comments now say so.

# The model

## A load measured against a static LO

The first model took the load from an AC sweep with the quad held in one state, and the gm stage's
tanh from the RF current through a static quad. In `signoff sim signoff/coqara.toml model --corner
tt` of commit a3987b4 it read 20.19 dB against 18.79 dB for the extracted transistors (+1.40 dB),
and its P1dB 44.4 mV against 62.2 mV (-2.93 dB).

- Cause: the switching quad loads the IF. With 0 dBm of LO running, the differential impedance
  of ifc at 100 MHz fell from 3824 ohm to 3021 ohm (-2.05 dB), while the IF current of the
  switching quad into an AC-grounded IF was 1.02 times the ideal square-wave conversion of the
  static transconductance. At each crossing the quad ties its common sources to both IF nodes,
  and their charge passes across the IF. The gm path through a static quad also compressed by
  1.2 dB at 100 mV, against much less in the switching mixer.
- Fix: the block testbench fit_switching runs the core with the LO through balun_lo. The IF
  current of the switching quad at five RF levels gives share and isat, and an IF test current at
  six levels gives the crossing charge c_x and the load's limit. v_k still comes from the steering
  against a static LO, because the switching conversion (1.296 of the static transconductance)
  lies beyond the 4/pi that a tanh can reach. In a development run of the fit at tt, on the tt
  netlist of the same testbench, the model then read -0.14 dB in gain and +0.03 dB in P1dB.

## A limit without a knee

The load's compression with the LO running is -0.13 dB at 0.36 V of differential swing and
-0.91 dB at 0.65 V, which is steeper than a cubic. The first limit, g_l (v - v_l tanh(v / v_l)),
bends smoothly from a cubic and pinned its fit at the grid's edge (v_l of 2 V).

- Fix: the limit is i_l (sinh(v / v_l) - v / v_l), a diode-like knee, which fitted the six levels
  at tt within 0.04 dB rms (v_l of 184 mV).

## Testbench faults met on the way

- The transients of the block testbenches saved their record from the settling time, and the
  first saved point lay 0.6 ps after it, outside the tone window. They now save from 0.9 of the
  settling time.
- The model's outputs had no DC path while a follower's current function was flat, and ngspice
  reported a singular matrix at if_n before gmin stepping found the operating point. Each output
  now carries the sink's own 1 uS to its rest level.
- In the first run of the planted fault lo_centre_tap_on_rf, the faulty mixer never compressed
  1 dB over the compression testbench's levels (0.38 dB at 102 mV at tt), so the model testbench
  stopped with an error and printed no gain_error_db. signoff counts a fault as caught only when
  a row goes from pass to fail with a value. The testbench now prints its gain figures first and
  leaves out p1db_error_db, with the reason on stderr, when a netlist has no P1dB, so the row
  model_compression fails for want of a value. With the fault, `signoff sim` at tt then read
  gain_error_db = 7.17 dB (11.49 dB for the transistors against 18.65 dB for the model).
- A `make model CORNER=ss` after the whole run read share 0.6797 against 0.6819 and P1dB error
  +0.18 dB against +0.29 dB, from identical decks and netlists. The model testbench wrote its
  folder's .spiceinit before each ngspice it started, and fit_switching, started first, had read
  the file while fit_quad's start rewrote it. That run's log lacked the compatibility-mode line
  and showed the model checks that ng_nomodcheck suppresses, so it ran without the project's
  options, the single thread included. Rerunning fit_switching of the whole run alone gave
  identical records, and every log of the whole run's model testbench shows the options. The
  .spiceinit is now written once per folder, by rename.


# Testbench cost and the model's LO drive

Failures met while making the testbenches cheaper and mending the model. The per-run CPU times
below are `/usr/bin/time` of a run folder's deck run alone, with signoff's .spiceinit, on this
machine, copied from the whole run of the commit named.

## A whole run over its time

The landed CI took 31 to 32.5 min, and the whole `signoff run signoff/coqara.toml` alone used most
of it.

- Cause: every transient of the extracted core is expensive, since Magic extracts each finger as a
  device of its own, 228 MOSFETs in the core against 13 multi-finger devices in its schematic
  (both counted in a conversion run folder's cells.spice and spice/). One landed conversion run
  (250 ns at a 5 ps step) took 149 s of CPU alone. The model testbench repeated the ten-level
  compression at every corner, beside a fit of eleven sequential transients, and the fault
  lo_centre_tap_on_rf reran all of it at three corners.
- Fix: the compression runs once per corner, in the command testbench compression, which fits
  the model beside the transistor levels and prints p1db_error_db. The model testbench keeps the
  gain alone, with the small-signal fit (two short transients), and the fault is aimed at it.
  Every level and fit transient is a deck in a folder of its own, run side by side on one thread
  each. The conversion runs settle for 50 ns before a 50 ns window, every transient of the RF
  testbenches runs at a 10 ps step, and the levels near no 1 dB point were dropped: six RF levels
  in the compression testbenches, three RF levels and four IF currents in the fit.
- Cost after the fix, per run alone: a conversion run 36 s, a compression level 35 s, a fit
  transient 19 to 28 s, and the step testbench 149 s. Eight copies of the conversion run side by
  side took 42 to 49 s each, so a full machine costs about a quarter more CPU per run than the
  figures alone.
- doc/records/time_step.csv, from make timestep, holds the runs behind the settling and the step.
  They were first made on the NMOS-only stage with a tail (18.8 dB and 12.8 mW at tt). Rerun on
  the drawn mixer of commit 3189e50, 50 ns of settling and a 50 ns window at the 5 ps step moved
  the conversion gain by +0.000, -0.002 and -0.000 dB at tt, ss_cold and ff_hot against 150 ns
  and 100 ns. The 10 ps step then moved the gain by +0.011, +0.013 and +0.011 dB, P1dB by -0.030,
  -0.042 and -0.022 mV, LO-RF isolation by at most 0.035 dB, LO-IF isolation by at most 0.004 dB
  and the step testbench's IF tone by 0.03 dB. cm_spur_mv, which sits at the numerical floor of
  the run, fell from 0.80 to 0.71 mV at ss_cold, against the row's 10 mV.
- That rerun first failed at its first corner: the conversion deck probes the core through the
  ngspice variables that the configuration's spice init sets, and a command testbench's own decks
  get no .spiceinit from signoff, so ngspice stopped on `core: no such variable`. The timestep
  testbench now puts signoff/coqara.toml's init lines first in the deck's control block.
- An exploratory run at a 20 ps step, outside make timestep, took as long as at 10 ps, since
  ngspice's own error control then sets the step, and moved the gain by up to 0.03 dB.

## The model's gain rose from the lowest RF level

In doc/records/compression.csv of the landed sweeps the model's gain rose from the lowest level to
the next by 0.11 dB at tt and 0.25 dB at ss_cold, while the transistors fell by no more than
0.02 dB there.

- Cause: the crossing term took abs(ddt(v_lo)). Under the trapezoidal rule the derivative of a
  node rings from step to step whenever the step size changes, and abs() turned that ringing into
  extra IF conductance. The step pattern follows the RF level and the tolerances, so the model's
  gain did too. The landed tt card, run through the compression deck outside signoff, gave a
  monotonic curve at ngspice's default reltol of 1e-3 and the landed rise (18.654, 18.768 and
  18.795 dB at the first three levels) at the testbench's 1e-4. With c_x set to 0 the curve was
  monotonic at both.
- Fix: the rate of the crossing is tanh(v_lo / v_x) less an internal node that follows it through
  t_x, which is that node's own derivative times t_x, so no ddt() enters the conductance. With t_x
  of 10 ps the landed cards gave monotonic curves at every corner, and at tt the curve moved by
  under 0.005 dB between reltol 1e-3 and 1e-4 and between a 2.5 ps and a 5 ps step. t_x of 5 and
  20 ps moved the tt gain by -0.012 and +0.012 dB. t_x is 5 ps, so the testbenches' 10 ps step is
  at most 2 t_x, where the trapezoidal rule does not alternate in sign on that node.

## The model's gain rose with the LO power

The landed model's gain rose monotonically up to +6 dBm of LO at every corner, while the extracted
transistors fall above 0 dBm.

- Cause: at strong LO drive the ON switches near the edge of saturation at the LO peaks, and their
  output conductance, seen through the common sources, loads the IF. In the landed block decks at
  tt (the limit deck at 10 uA, run with the LO source at each power), the real part of the IF
  admittance with the LO running was 0.315, 0.315, 0.318, 0.326 and 0.347 mS at -6, -3, 0, +3 and
  +6 dBm, while the IF current of the switching quad into AC ground peaked at 0 dBm and fell only
  0.15 dB by +6 dBm. The landed crossing term holds its conductance constant once the LO is strong,
  so the model gained what the commutation gains. The same conversion runs of the extracted
  transistors read 18.53, 18.77, 18.79, 18.58 and 17.97 dB, and the schematic core the same shape
  (20.70 to 21.07 dB, then 20.29 dB at +6 dBm), with the switches still 92 mV inside saturation at
  +6 dBm at tt.
- Fix: a switch conductance g_t cosh(v_lo / v_t) across the IF, fitted with c_x from the excess
  conductance over the static load at 0, 3 and 6 dBm. On the landed tt card with this term, the
  model read within 0.11 dB of the transistors at every LO power. doc/records/lo_power.csv holds
  the model and the extracted transistors at each locked corner, from make sweeps.
- At ff_hot the excess rises nearly in proportion to I0(A / v_t) over 0 to 6 dBm, so the least
  squares puts almost all of it in g_t (c_x under 1 fF). The two terms are close to collinear
  there, and only their sum over the sweep is determined.
- Still open: at ss_cold the extracted transistors fall from 18.41 dB at 0 dBm to 18.03 dB at
  +3 dBm and 11.48 dB at +6 dBm, and the model to 17.73 and 9.08 dB (doc/records/lo_power.csv of
  make sweeps). The IF nodes sit at 1.05 V there, and at +6 dBm the LO gates peak at 1.89 V. On
  the schematic core (the landed whole run's compression_schematic deck at ss_cold, cut to its
  first level and run by hand at each LO power) the switches' margin falls from 283 mV at 0 dBm to
  101 mV at +3 dBm and -109 mV at +6 dBm. One averaged conductance does not follow a switch in
  triode, so the datasheet gives the transistors' LO-power figures. The gain holds the limit up to
  +3 dBm of LO at every corner, and the specification's LO is 0 dBm.

# The current-reuse gm stage and the compact core

Failures met while the NMOS-only stage with a tail gave way to the complementary current-reuse
stage and the core was redrawn. Figures come from `signoff sim`, from the project's own commands,
which run ngspice with signoff's settings, or from the whole run named, except where a hand deck is
named.

## P1dB read between levels too far apart

The first cut of the reuse stage (3.0 mA and followers at 1.2 mA a side) read a P1dB of 19.8 mV at
tt and 14.1 mV at ff_hot in compression_schematic, under the specification's 25 mV.

- Cause: the landed levels put the first compressed level, a source EMF of 26 mV, at about 36 mV
  at the gates, already past the new stage's 1 dB point, and P1dB is interpolated between levels.
  A Fourier of the IF at 35 mV at tt, in a hand deck of the same netlist without signoff's
  settings (see below), showed 1.2 dB of compression.
- Fix: both compression testbenches run at a source EMF of 2.5, 14, 20, 26, 32 and 40 mV. With the
  stage and the followers at their final currents, the schematic core read 32.4, 37.6 and 27.9 mV
  at tt, ss_cold and ff_hot.

## Gain traded for P1dB

ML sets the compression. At the 1 dB point the IF swing at the load is about 0.41 to 0.45 V peak
whatever the stage: the landed stage at ff_hot gave 51.95 mV at 18.83 dB, and the reuse stage
36.5 mV at 20.99 dB. P1dB is therefore about 0.43 V over the gain, and 35 mV at ff_hot allows
21.8 dB at most there.

- Fix: the followers run at 0.6 mA from their swing budget, and the servo's reference sets the
  stage current. At 64 uA (four fifths of the core's unit, 2.4 mA in the stage at tt) the whole run
  of the first compact core read 20.99 dB and 36.5 mV at ff_hot. The third layout attempt took
  0.15 dB back from extraction, and the whole run of commit 1ec8eac read 21.14 dB and 34.85 mV at
  ff_hot, 0.15 mV under the target. At 62 uA (XMr_sink from 19.79 to 19.4 um) the compression
  testbench at ff_hot read 21.07 dB and 35.16 mV, and the whole run of commit f089d26 reads
  21.07 dB and 35.16 mV at ff_hot and 9.23 mW at tt.
- Still open: gain_low_supply reads 19.22 dB at ff_hot and 1.62 V in the same run. In a hand deck
  with signoff's settings at the 64 uA reference, from 1.98 to 1.62 V at ff_hot the constant-gm
  core's current falls from 113.1 to 108.0 uA, the servo's reference from 92.8 to 87.1 uA with its
  own Vds, and each side of the stage from 1.75 to 1.62 mA, so the NMOS gm falls by 0.8 dB. The
  load gives up the rest. More stage current would lift it only by taking P1dB at
  ff_hot and 1.98 V below 35 mV.

## A servo that took 1.7 us to start

With a 10 uA tail in the servo's amplifier, the replica settled to 2% in 1,067, 1,703 and 661 ns
after en rose at tt, ss_cold and ff_hot, in hand decks of the servo testbench on the schematic
core without signoff's settings.

- Cause: the amplifier slews Cd_rf (2 pF) at 5 V/us, and the loop crosses unity at only 1.1 to
  2.2 MHz.
- Fix: a 40 uA tail with the input pair and the mirror four times wider. The whole run reads 317,
  514 and 205 ns, with phase margins of 94.7, 92.6 and 98.9 degrees.

## Hand decks without signoff's settings

An operating point of the share deck run by hand gave 1.38 mA in each side of the stage at tt,
while the comparison tool gave 1.21 mA from the same deck, with the same node voltages.

- Cause: signoff writes a .spiceinit with ngbehavior=hsa into every run folder, and the current of
  the 20-finger pair differs between the two settings while that of the one-finger replica does not.
  Hand decks without that file read the pair 15% high and the pair-to-replica ratio as 22.5.
- Fix: the device comments, the sizing targets and every figure here come from runs with signoff's
  .spiceinit, where each side carries 19.6 times the replica.

## An RF share above one

share_schematic read 1.20, 1.32 and 1.06, since it divided the Cx current by the NMOS drain current
alone. It now divides by the NMOS and PMOS drain currents of one side added as phasors (ngspice
gives the PMOS current from source to drain, so its sign is turned), and reads 0.814, 0.814 and
0.817 in the whole run.

## Testbenches that read nets of the old stage

enable_schematic read xgm.tail and enable read xbias.rep_rf, which are gone with the tail, and both
stopped with an ngspice error. They now read the PMOS gate, the replica's gate, nb_gm and the
servo's reference diode.

## Two planted faults that the rows no longer catch

The whole run's faults check failed both circuit faults of signoff/coqara.toml.

- no_gate_resistor: with the followers at 0.6 mA, the IF nodes stay positive without the gate
  resistors (re_z_min 6.54, 4.89 and 8.28 ohm at tt, ss_cold and ff_hot in the fault run of the
  whole run of commit f089d26, at the 5 GHz end of the sweep). At 0.8 mA a hand run of the patched schematic still read 1.2 ohm at ss_cold. The landed
  followers at 1.2 mA read -16 to -49 ohm without them.
- lo_centre_tap_on_rf: the tail-less stage's vcm_rf is 0.79 V at tt against vcm_lo's 1.05 V, and
  the switches work at either, so the transistors' gain moves by about 0.4 dB and model_gain reads
  -0.51, -0.71 and -0.42 dB in the same fault run.
- Neither slip hurts a row of the new design. The gate resistors stay as margin, both patches
  stay as they are, and signoff/pending lists both misses.

## make stages on the landed tree

The first runs of `make stages` with the finished stage failed every extracted figure of the landed
tree, and one `signoff sim` of the crossings, started beside it, found no drawn core.

- Cause: the landed tree ran its own conversion deck under the current coqara/measure.py, which
  reads rf_src for the gate transfer, so every landed conversion run failed its measurement. The
  extracted compression of both trees also ran at the current levels, which end at 40 mV of EMF,
  under the landed stage's 1 dB point. And `make stages` deletes and redraws build/layout in the
  project root as it starts, so a run that opens the core at that moment finds none.
- Fix: the landed tree gets the current conversion deck, whose netlist equals its own, and each tree
  runs its own compression levels. The landed stage then reads 70.3 mV of extracted P1dB at tt, as
  its own compression testbench did. `make stages` is run alone.

## The reuse stage against the NMOS-only stage

The two stages were compared once at equal stage current (2.36 mA at tt), each on its own tree's
extracted core, by `make stages` of 2026-12-22. That run took the landed stage from commit 3062981
in a worktree and the reuse stage from commit f089d26 with uncommitted changes in the tree, so it
cannot be repeated, and the target was later retired: it edited devices (XMp_gm, XMd_gm) that the
product no longer has. Its figures stay here as that run gave them.

| Case | Gain, extracted, NMOS-only / reuse | P1dB, extracted, NMOS-only / reuse | NF estimate, NMOS-only / reuse |
|---|---|---|---|
| tt | 17.35 / 21.33 dB | 70.3 / 42.5 mV | 8.42 / 5.11 dB |
| ss_cold | 16.76 / 21.16 dB | 79.8 / 49.7 mV | 8.35 / 4.74 dB |
| ff_hot | 17.66 / 21.07 dB | 58.5 / 35.2 mV | 8.14 / 5.32 dB |
| ss_hot_low | 16.95 / 21.07 dB | 56.5 / 31.2 mV | 9.06 / 5.54 dB |
| ff_cold_high | 18.87 / 22.58 dB | 71.2 / 48.9 mV | 7.09 / 4.35 dB |
| ff_hot_lowv | 15.83 / 19.22 dB | 67.4 / 41.4 mV | 8.65 / 5.64 dB |

The reuse stage gave 3.4 to 4.4 dB more gain and a noise estimate about 3.3 dB lower. Its P1dB was
lower in proportion to its gain, since ML sets the compression. At equal current at tt, the reuse
stage's servo held 1.57 mA at ss_cold and 3.43 mA at ff_hot, against 1.59 and 3.43 mA for the tail.

# The I/Q pair

The pair shares one reuse stage between two quads. Each quad runs at about half the single quad's
current (four source fingers' worth of the nb_sw master against nine) with switches of half the width, and each if_load_iq has twice RL at the same I_L RL0, so
the two quads together load the gm drains as the single quad did.

## A channel short of 18 dB with the drains' wiring doubled

Before drawing, each channel was held to 18 dB on the schematic with estimated wiring on the core
(a testbench since dropped, wires_iq_schematic): 272 fF on each gm drain, twice the single core's extracted 136
fF, since each drain reaches two Cx, and 80 fF on each IF node. With the single stage of 20
fingers a side:

| Quad-source wiring | ss_cold | ff_hot at 1.62 V |
|---|---|---|
| 169 fF, the single core's | 17.94 dB | 15.93 dB |
| 85 fF, half of it for a half-size quad | 19.38 dB | 17.41 dB |

Without any wiring the same netlist read 24.64 and 21.98 dB.

- Cause: the two half quads present the single quad's conductance to the gm drains, about 6.5 mS
  a side at tt, while the wiring on the drains and on four quad sources adds up to twice the
  single core's. At 2.44 GHz those 440 fF are 6.8 mS of susceptance, so the RF current is split
  with the parasitics far more than in the single core. Lowering the quads' current would not help
  much, since the channel gain then goes as one over the sum of the quad conductance and the
  parasitic admittance.
- Fix: the stage current, the next lever in the budget. A copy of the reuse stage had 28
  fingers a side on the same one-finger replica, so the servo sets 1.4 times the single stage's
  current at the same gm/ID. C_g grows to 2 pF, ten times the larger PMOS gate. With the 85 fF
  quad-source wiring a channel then reads 21.81 dB at ss_cold, 19.61 dB at ff_hot and 1.62 V and
  21.69 dB at tt, and the pair takes 12.99 mW at tt on the schematic without wiring (runs of
  `signoff sim signoff/coqara_iq.toml wires_iq_schematic --corner ss_cold` and `--corner ff_hot
  --at vdd=1.62`, and of conversion_iq at tt, on the netlists of this change). k stays between
  1.88 and 2.14 at the locked corners and reads 2.00 at ff_hot and 1.62 V (ifz_iq_schematic).
- The servo's loop with the larger stage keeps 96.1 to 105.0 degrees of phase margin and starts in
  244 to 612 ns (servo_iq).

## The image selected by the first wiring

The first conversion run read angle(I) less angle(Q) as -90.0 degrees. With the Q LO 90 degrees
behind the I LO and RF above the LO, the Q quad's IF then leads the I quad's, so an I + jQ receiver
would take the image.

- Fix: the Q quad's outputs are taken in the opposite sense in mixer_core_iq, so the I output leads
  the Q output by 90 degrees for RF above the LO. The planted fault q_lo_exchanged turns the Q LO
  round again, and the image-rejection row must catch it.

## P1dB under its limit on the larger stage

The first whole compression testbench of the pair, on the schematic core with the 28-finger stage
and load units of 11 um, read 19.4, 22.5 and 16.1 mV at tt, ss_cold and ff_hot against the
specification's 25 mV. The drawn core then read 23.5 dB a channel at every corner, about 2 dB more
than the budget with estimated wiring had given.

- Cause: ML sets the compression, at about 0.40 V of differential IF at tt and 0.31 V at ff_hot,
  so P1dB falls one for one as the gain rises. The larger stage added 1.9 dB of gain. The load
  units of 11 um also sit beside the master in bias_gen at a lower current density than the
  single load's ML (80 uA over 35.6 um against 24.6 um), so ML has less overdrive and the
  output compresses about 1.3 dB earlier than in the single mixer.
- Fix: the pair runs on the single mixer's stage, gm_stage, and the five load units shrink to 9 um.
  Units of 6 um would have given 25.7 mV at ff_hot on the larger stage, but k fell to 1.36, under
  the 1.6 that the budget keeps. Runs of `signoff sim signoff/coqara_iq.toml compression_iq
  conversion_iq ifz_iq_schematic` on the schematic core, with the tt and ff_hot figures:

| Stage, load unit | Gain tt | P1dB tt | Gain ff_hot | P1dB ff_hot | k, least |
|---|---|---|---|---|---|
| 28 fingers, 11 um | 26.26 dB | 19.4 mV | 25.54 dB | 16.1 mV | 1.88 |
| 20 fingers, 11 um | 24.41 dB | 23.8 mV | 23.92 dB | 19.2 mV | |
| 20 fingers, 8 um | 23.16 dB | 30.0 mV | 22.61 dB | 25.3 mV | 1.58 |
| 28 fingers, 8 um | 25.03 dB | 24.3 mV | 24.26 dB | 21.1 mV | |
| 28 fingers, 6 um | 24.20 dB | 28.4 mV | 23.38 dB | 25.7 mV | 1.36 |
| 20 fingers, 9 um | 23.57 dB | 27.7 mV | 23.05 dB | 23.0 mV | 1.67 |

- The stage current was the last lever of the budget, and the drawn core shows it is not needed.
  With the estimated wiring of the budget (272 fF on each gm drain, 85 fF on each quad source, 80 fF
  on each IF node), the chosen set reads 18.80 dB at ss_cold and 16.76 dB at ff_hot and 1.62 V on
  the schematic (wires_iq_schematic). The drawn core carries 188 fF on gm_p and 125 fF on gm_i1,
  and the whole run of commit 7296b30 reads 20.86 dB or more a channel at the locked corners and
  19.29 dB at ff_hot and 1.62 V on the extracted core, above the 18 dB that the budget asked of the
  worst case. k_if stays between 1.67 and 1.84 at the locked corners.

## One offset value a sample

The offset testbench first printed offset_lo_high_mv and offset_lo_low_mv once for each channel,
as every other testbench of the pair does, and signoff refused the three-sigma rows with "a
statistic needs one value a sample".

- Fix: offset_iq prints under the locked rows' names the larger of the two channels' offsets in each
  sample, with its sign, and each channel under a name of its own, which the project's rows
  iq_offset_lo_high_i, _q and iq_offset_lo_low_i, _q hold to the same limit. The larger of two
  spreads wider than either channel, so the locked rows are the stricter reading.
- At the crossing ff_cold_high the locked reading is -41.0 mV at three sigma with the LO held low,
  while each channel alone reads -33.6 mV or less (Crossings, I/Q pair). signoff/pending lists it.

## Compression levels for the drawn pair

The compression testbench's levels were first spaced for the schematic pair on the larger stage,
whose 1 dB point lay between 16 and 23 mV at the gates. On the drawn pair it lies between 31 and
52 mV, where the two highest of those levels gave 42 and 60 mV at the gates. Levels of 2.5, 14, 20, 24, 28, 32,
36 and 44 mV of source EMF, still eight decks run side by side, moved the extracted P1dB from 44.14
to 44.40 mV at tt, from 51.47 to 52.38 mV at ss_cold and from 34.83 to 35.07 mV at ff_hot (the
worse channel, whole runs of commits 7296b30 and e9fd595).

## Checks met on the way with the pair

- The results script read the compression figures from a post.log, and the pair's compression
  testbench, a command, writes command.log, so `make results --pair` failed on its first run. It
  now reads post.log, command.log or run.log, and fails when a figure is missing or printed other
  than once a channel.
- wires_iq_schematic first had no measurement and wrote no LO vectors, so it printed nothing. It
  then wrote the vectors of conversion_iq and ran its measurement.
- Once the core was drawn, no row read wires_iq_schematic, and it was dropped. What it showed is
  in the section above: with 272 fF on each gm drain and 85 fF on each quad source a channel kept
  21.81 dB at ss_cold and 19.61 dB at ff_hot and 1.62 V on the 28-finger stage, and the drawn core
  then carried 188 fF on gm_p and 125 fF on gm_i1.

# The drawn I/Q core

layout/mixer_core_iq.py draws mixer_core_iq with the shared code of layout/drawing.py. The load
group sits in the middle with the gm stage around it, the NMOS pair and the replica below and the
PMOS pair above. The Q half is stacked above the PMOS pair, and the I half is drawn as the Q half
and reflected about the middle of the load group, so the two halves are mirror images. From the
middle outwards each half holds:

- the Cx pair over a row of gm-stage resistors (the common-mode resistors and their keeper on the
  Q side, the replica and gate resistors on the I side),
- the quad's current sources, then the two quad rows, common centroid as in the single core,
- the keepers, R_B and RL under one C_g (XCg_p on the Q side, XCg_n on the I side),
- the C_C pair at the outer end.

The Cx top plates land on a gm track pinned between their resistor row and the gm stage, and the
bottom plates leave outwards to the quad's sources. The I resistor row has no gm pad, so its gm
track is fed by the two plates alone. The C_g of each half leaves towards its own pair's trunks
(left for pg_p and rf_p, right for pg_n and rf_n), which is the only place where the two halves are
not reflections of each other.

The load group is one row of the four ML and their pb_load master XMpd_iq, two units each, in the
order I_p Q_p I_n Q_n M M Q_n I_n Q_p I_p between dummies. The I nets take the tracks in the lower
half of the row and the gates below it, and the Q nets the mirror places above.

The Q quad drives its load crossed over. Its two rows therefore take the source pairs in the
opposite order to the I quad (XMsw_2p XMsw_2n XMsw_1p XMsw_1n in the inner row), so every switch
sits where its I twin sits with the same drain and gate nets, and only gm_q1 and gm_q2 trade
places between the two rows. Both quads order their tracks as their core nets (lo_p, gm_1, ifc_p,
vss, ifc_n, gm_2, lo_n).

The trunks of the nets that reach only one half run outside the supplies: the PMOS gate and RF
trunks to C_g, the replica's gate and nb_gm. Every I net and its Q twin share a lane, and the two
trunks end 0.8 um apart at the load group.

The additions to drawing.py leave the single core's GDS unchanged (KLayout XOR empty):

| Addition | Use |
|---|---|
| `Parts(..., qualified=True)` | names a block's devices INSTANCE.DEVICE and its inner nets as the flat extracted netlist does (xload_i_gate_p), so a block may be placed twice |
| `mos_row(..., diodes=[...])` | keeps a gate net that is also a drain (pb_load) among the fingers |
| `Layout.mark()`, `Layout.reflect(mark, axis)` | reflect all that was drawn after the mark, with its tracks and blocks, about a horizontal line |
| `Layout(..., end_gap=...)` | the clearance between the ends of two trunks in one lane, 1 um by default and 0.4 um in the I/Q core |
| a pinned net with no pad in its resistor row | gets its own track slot for the MIM plates |

The figures below are from the whole `signoff run signoff/core_iq.toml` of commit 7296b30, with
the pair on the single mixer's stage and load units of 9 um. The phase error is angle(I) less
angle(Q), less 90 degrees.

| Figure (extracted core) | Value |
|---|---|
| Size | 85.9 x 304.0 um, 26,123 um2 |
| gm_p, gm_i1, ifc_i_p | 188.1, 125.4, 81.3 fF |
| Worst differential pair (xload_q_gate_p against xload_q_gate_n) | 4.2 % |
| Worst I/Q twin (xload_i_gate_n against xload_q_gate_n) | 4.5 % |
| Gain I/Q at tt, ss_cold, ff_hot | 21.09/21.12, 20.86/20.88, 21.14/21.17 dB |
| Phase error at tt, ss_cold, ff_hot | -0.27, -0.28, -0.26 degree |

The first mirrored drawing, on the 28-finger stage with load units of 11 um, read 2.8 % for its
worst differential pair and 1.7 % for its worst twin. The smaller load units moved the load
group's gate tracks, which were not drawn again for them.

## I/Q twins 6 to 8 % apart

The first drawing had the I half in the reverse order of the Q half but not reflected. The quad
sources and the IF nets of the I half carried 6 to 8 % more wiring capacitance than their Q twins
(gm_i2 against gm_q2 7.6 %), the PMOS gates were 5.8 % apart, and the I output led the Q output by
88.9 degrees at every corner.

- Cause: the two Cx pairs were not drawn alike. On the Q side each top plate landed on a gm track
  pinned under the common-mode resistors and each bottom plate rose to the sources. On the I side
  each top plate rose to its own track and each bottom plate left sideways to the source trunk.
  The PMOS gate trunk to XCg_n was also longer than the one to XCg_p.
- Fix: the I half is now the reflection of the Q half about the load group, as described above.
- The RF and PMOS gate trunks reach one half each. In the Q lanes they ran beside ifc_q_p, which
  then read 7 fF more than ifc_i_p, so they were moved outside the supplies. The trunks of ifc_i_n
  and ifc_q_n ended too close at the load group for one lane, so one of them was pushed out and
  swapped lanes with its load gate, which the smaller end gap avoids.
- The phase still reads 0.3 degree short of 90, against 0.01 degree on the schematic. The largest
  twin differences left are in the load group, where the I and Q units alternate, and the
  couplings of rf_n to the I load and of rf_p to the Q load under and beside each C_g.

# The drawn buffer, bias network and assembled mixer

layout/if_buffer.py and layout/bias_gen.py draw the two blocks on layout/drawing.py, and
layout/mixer.py stacks bias_gen, mixer_core and if_buffer on one axis and joins their trunks. Each
cell writes its trunks beside its GDS (build/layout/CELL.trunks.json). The assembly reads them and
the nets of spice/mixer.spice, and runs each net between cells on a met3 runner in a channel beside
the stack, reached from each trunk by a met4 stub at a height that clears every other met4. vdd
and vss run outermost on both sides, joined across the macro by met5 straps. The figures below are
from `signoff sim` and `signoff run` of the configurations named, on the commits of this work.

| Cell | Size | Notes |
|---|---|---|
| if_buffer | 50.7 x 24.7 um, 1,254 um2 | followers and sinks each A B B A B A A B with dummies, XRg beside the followers |
| bias_gen | 85.8 x 181.5 um, 15,572 um2 | beta multiplier rows in common centroid, masters beside their branches, XCd over the resistors |
| mixer | 121.1 x 396.4 um, 48,016 um2 | bias_gen, mixer_core and if_buffer stacked, two runner channels, met5 supply straps |

signoff/buffer.toml, bias.toml and mixer.toml end SIGNOFF PASS. buffer_gain reads 22.87, 22.99 and
22.34 dB at tt, ss_cold and ff_hot against 22.87 dB at tt on the schematic. bias_startup reads
79.0, 53.9 and 113.3 uA. The planted fault buffer_bias_on_nb_sw (the buffer's nb_buf trunk wired to
the nb_sw runner) is caught by LVS.

## Device currents that an extracted block cannot give

The startup and enable testbenches read the constant-gm core's current as the drain current of
XMc_d (`@m.xdut.xbias.xmc_d...[id]`). An extracted block has renumbered devices, so once bias_gen
was drawn the figure had no source. compression_schematic read the buffer sinks' threshold in the
same way.

- Fix: the core current is the drop across Rs over the drop of a copy of Rs in the testbench at a
  known 60 uA. The drawn Rs is one segment of the schematic's length, and the new figure read
  78.93 uA at tt on the schematic against 78.76 uA from XMc_d. The sinks' threshold comes from one
  sink finger in the testbench, held at the sinks' operating point by two controlled sources.

## Inner nets that the configurations name apart

The whole-mixer testbenches probe nets inside the blocks (the quad sources, the bias network's
inner nodes, the buffer's gates). A drawn mixer is extracted flat, so `xdut.xmixer.xcore.gm_s1`
of the schematic mixer becomes `xdut.xmixer.xcore_gm_s1`, while signoff/core.toml, buffer.toml and
bias.toml keep the schematic mixer around their one drawn block.

- Fix: each configuration sets the ngspice variables core, bias and buffer in its spice init, and
  the decks probe `v({$core}gm_s1)`. A deck run without them fails on the unknown variable.

## The model's block testbenches on a flat mixer

With only the mixer listed, the compression testbench stopped on `unknown subckt ... mixer`, and
the model's block testbenches could not run, since they need sense sources at ifc_p and ifc_n,
which the flat mixer does not bring out.

- Fix: signoff/coqara.toml lists mixer and also its three drawn blocks, each extracted alone. Every
  whole-mixer row runs on the extracted mixer, and the model is fitted on the drawn blocks and held
  to the extracted mixer by model_gain and model_compression.

## LO coupled into RF and IF by the assembly's runners

The first assembly ran every pin down the channels to the bottom edge. lo_p's runner lay beside
rf_p's for most of the bias cell's height, with 19.1 fF between them on the left and 8.9 fF
between lo_n and rf_n on the right, and lo_n ran beside nb_buf (6.2 fF). The whole run gave
lo_rf_isolation 33.8 dB (78.6 dB with the core alone drawn) and lo_if_isolation 39.1 dB (65.8 dB).

- Cause: long parallel runners of LO and RF, placed in a different order on the two sides, so the
  coupling did not cancel between p and n.
- Fix: the RF and LO pins leave the core's trunks sideways on met4 straight to the macro's edge,
  and only the pins of the bias network and the IF outputs use runners. LO now couples to nothing
  outside the core by more than 1.2 fF, and the conversion testbench at tt reads lo_rf_isolation
  67.0 dB and lo_if_isolation 56.7 dB.
- The isolation was then still about 10 dB under the core-alone figures.

## Drawing the bias network

- The ring of XMst_pu (l = 8, w = 0.42 um) is only 73% of its cell's height, so the ring sides
  were not found. The threshold is now 60%.
- The wide gate pads of the same device passed for source and drain strips. Only shapes taller
  than wide count as strips now.
- The small rows failed the minimum met1 area (m1.6, 14 in KLayout and 42 in Magic) on the gate
  contacts that no wire uses. Each is grown outwards to 0.093 um2.
- XRv_lo in three segments of 10 um read about 8% high, since each segment adds its heads: rep_lo
  rose from 0.347 to 0.374 V and cm_lo from 1.049 to 1.079 V. It is one 30 um segment now.
- Once the resistor row grew taller than the capacitor band, the exits of the XCd_rf and XCd_lo top
  plates landed outside the capm, and LVS found them open. They now drop to the centre-tap track
  under the row.
- The devices that share a common-centroid row were split to equal finger widths, with W and L
  kept (XMc_d, XMc_l and XMr_sink nf 2, XMc_k nf 8, XMc_pd and XMc_pk nf 4, XMs_tail nf 2, XMpq
  nf 4, the three branches nf 2). The core current moved from 78.93 to 79.01 uA at tt.
- Those splits first kept each total W to the last digit, with fingers of 21.455 and 21.575 um,
  and `make check-size` failed, since make size rounds each finger to 0.01 um. The netlist now
  carries what make size writes (XMc_pd and XMc_pk 85.84 um, XMpq 86.28 um, the branches 43.14
  um, XMs_tail 42.92 um), 0.02% from before.

## Sinks of thirteen fingers

Each sink has 13 fingers of the nb_buf master's width, which two devices cannot share in an exact
common centroid. Units of 3, 3, 3 and 4 fingers, the 4-finger units in the middle, leave the two
centroids 0.2 um apart on a 37 um row. Twelve fingers at the same W would break the sizing check,
which solves the sink's width from its gm/ID, so the netlist was left as sized.

## Two-tone products under the IF tones' settling

With 50 ns of settling the third-order products at tt read 0.3 to 0.6 dB low, and at ss_cold they
sat only about 8 dB over the leak of the IF tones into their bins.

- Cause: the IF tones settle with a time constant of 20 to 25 ns, and their drift over the window
  spreads into the bins 10 MHz away, where the products fall. Single-tone runs, which have no
  product, read -66 dBc there at tt and -60 dBc at ss_cold after 50 ns.
- Fix: the two-tone deck settles for 150 ns, after which the leak is -102 dBc at tt and -91 dBc
  at ss_cold. The tones run at 3 and 6 mV EMF each, where the slope between them is 2.7 to 3.1.

## The model's IIP3

The model's two-tone IIP3 misses the stretch row model_iip3 (within 1 dB of the transistors' at
every corner) at ss_cold and ff_hot. The model less the transistors reads +1.00, +6.75 and -2.59 dB
at tt, ss_cold and ff_hot in the whole run of commit 838bfff.

- Cause: the model's tanh gm stage and the knee of its load are fitted to the compression curve
  alone. The transistors' IIP3 sits 4.7 to 10.3 dB above their input P1dB depending on the
  corner, and a fit to compression cannot follow that.
- Left: the datasheet gives the transistors' IIP3, and signoff/pending lists the row as
  target_model_iip3. A fit of the third-order term to the two-tone runs would be the fix.

## Checks met on the way with the drawn blocks

- Magic's `feedback why` prints its reason rather than returning it, so the first antenna script
  read every reason as empty. layout/antenna.py now pairs each area with the `Feedback #N:` line.
- A planted long gate wire (a minimum nfet with 600 um of met1 on its gate) gives 11 antenna areas
  and the same device alone none, which tests/test_antenna.py checks.
- The pin record first named the commit that generated it, which can never be the commit that
  holds it, so `make results` on a clean clone could not give the committed file back. It now names
  make layout and the GDS as its run; its positions come from the deterministic layout scripts.

# Sign-off repairs

The drawn mixer met every binding row, but its sign-off had come loose: two of the three circuit
faults no longer bit, the I/Q offset stood at its limit, the gain collapsed with a strong LO, and
the assembly cost about 10 dB of isolation. Figures below come from `signoff sim` on the commits
named, from hand runs on copies of extracted netlists where said, or from the whole runs named.

## Planted faults that bite

no_gate_resistor and lo_centre_tap_on_rf stay in as listed misses. Two slips in the single mixer's
circuit were planted beside them.

- quad_drains_uncrossed writes the drain of XMsw_2p on ifc_p, a copy of the line above it. The
  layout script reads every device's nets from the netlist, so the drawn core carries the slip
  too and LVS matches. With the LO held high both common sources feed ifc_p, and offset_lo_high
  read -958 and -774 mV at three sigma at tt and ss_cold, with every sample at ff_hot between
  -913 and -812 mV (`signoff sim signoff/coqara.toml offset` on a patched copy of the tree).
- The first slip aimed at the model was centre_taps_exchanged, vcm_rf and vcm_lo in the wrong
  order on the mixer's instance in coqara. On the netlists before the LO common mode was lowered,
  model_gain read 53.7, 81.9 and 32.7 dB at tt, ss_cold and ff_hot. In the whole run of commit
  3189e50, after vcm_lo fell by about 0.2 V, one corner read -0.09 dB, since the two common modes
  then differ by only a few tens of mV, so the slip was no longer caught at every corner.
- Fix: lo_balun_ports_exchanged writes the LO balun's primary and centre tap in the wrong order
  on its instance in coqara. The LO then arrives as common mode on a quad held at the LO source's
  DC, and model_gain read 100.3, 89.8 and 91.6 dB at tt, ss_cold and ff_hot on a patched copy of
  commit 3189e50. The model's block testbenches wire the LO and bias_gen themselves and do not see
  it.

## The pair's offset on the stricter reading

With the buffers and the bias network drawn, iq_offset_lo_low read 40.79 mV at three sigma at
ss_cold against 40 mV, and iq_offset_lo_high -38.82 mV, where the last run with them as schematics
read -37.02 mV. The locked rows take the larger of the two channels in each sample with its sign,
since signoff takes one value a sample for a three-sigma row, and that reading spreads wider than
either channel. Each channel alone read 31.7 mV or less over the same 30 samples.

- Cause: the offset testbench was rerun at ss_cold on the same 30 seeds with mismatch left on one
  group of devices at a time (in a copy of the run folders, every other instance given a large
  mult, which in the kit only divides its mismatch term). The quad sources carry almost all of
  it. Each source was 11.1 um2 at gm/ID 10, so about 1.4 mV of threshold difference became about
  9.5 mV at the IF output. The hand estimate had put the load pair beside them, but ML carries
  only 21 uA and gives 2 mV.

| Group with mismatch | sigma, I / Q, LO high |
|---|---|
| every device | 9.77 / 10.45 mV |
| quad sources | 9.20 / 9.93 mV |
| load pair ML | 2.04 / 2.03 mV |
| IF buffers | 2.06 / 1.99 mV |
| RL | 1.05 / 1.55 mV |
| rest of the core | 1.35 / 1.47 mV |
| switches | 0.18 / 0.17 mV |
| bias_gen and XMpd_iq | 0 |

- Fix: the I/Q quad sources are drawn at L = 0.7 um and W = 25.52 um (17.9 um2, 1.61 times the
  area), at the W/L that carries what four L = 0.5 um fingers of the nb_sw master do at tt. Their
  gm/ID falls from 10.0 to 9.2 at the same current, which helps as much as the area. Each
  channel's sigma at ss_cold fell to 6.7 to 7.6 mV. The drawn I/Q core grew to 85.9 by 305.7 um.
- A master at the sources' own density, in parallel with XMd_sw, would take about half of the
  0.05 mA on nb_sw. Without it the sources drift from the L = 0.5 um mirror by +3.8% at ss_cold
  and -3.3% at ff_hot, which the quads tolerate. Growing the load pair units by half would lower
  each channel's sigma by about 1%, so they stay at 9 um.

| Corner | iq_offset_lo_high, before / after | iq_offset_lo_low, before / after |
|---|---|---|
| tt | -32.15 / -24.14 mV | 33.44 / 24.02 mV |
| ss_cold | -38.82 / -28.65 mV | 40.79 / 28.06 mV |
| ff_hot | 27.31 / -21.03 mV | 28.02 / -21.71 mV |
| ff_cold_high | -42.92 / -31.18 mV | 45.37 / 30.53 mV |

These are `signoff sim signoff/coqara_iq.toml offset_iq --corner C --samples 30` and the same on
signoff/crossings/coqara_iq.toml at ff_cold_high, on commits 540c0f2 (before) and 7ec825b
(after). On commit 7ec825b conversion_iq read 20.70 dB of gain and 51.0 dB of image rejection at
worst over the corners and 41.68 dB over 10 samples at tt, compression_iq 34.18 mV at ff_hot
(35.4 mV before, since the IF node sits 14 mV higher there), and core_iq.toml ended SIGNOFF PASS.
The whole run's figures are in the README.

## Gain that collapsed with a strong LO

make sweeps on the extracted mixer read 20.84 dB at 0 dBm of LO and 13.54 dB at +6 dBm at ss_cold,
and 0.97 dB lost at +6 dBm at ff_hot.

- Cause: vcm_lo sat at 1.147 V at ss_cold with the IF nodes at 1.085 V, so at the +6 dBm peaks,
  0.76 V above vcm_lo, the ON switches were 105 mV into triode.
- Fix: XRv_lo, under the LO common-mode replica, drops about 0.17 V in place of 0.35 V
  (res_high_po_2p85, l = 26 um), so vcm_lo falls by about 0.2 V at every corner. That trades the
  switches' margin at +6 dBm against the quad sources' margin at -6 dBm, where the common sources
  sit lowest. Their sum is about 0.17 V at ss_cold.
- Margins, from hand runs on copies of the extracted netlists (switch margin V(ifc) - V(lo) + Vth
  at the LO peak, source margin the lowest V(gm_s1) at -6 dBm less V(nb_sw) - Vth): at ss_cold
  71 mV for the switches at +6 dBm (34 mV with pb_load tied to vdd, the low-gain mode's IF level)
  and 93 mV for the sources; at tt 308 (255) and 57 mV; at ff_hot 583 (514) and 21 mV. With
  pb_load tied to vdd the gain moved by -0.83, -0.52 and -0.77 dB from 0 to +6 dBm at ss_cold,
  tt and ff_hot. The sources' 21 mV at ff_hot and -6 dBm is thin. A replica that tracks their
  Vdsat or the IF level would be the next lever.
- What is left at +6 dBm, 0.6 to 0.94 dB at tt and ff_hot, is not triode: the switches keep 390 mV
  at ff_hot even before the change, and with vcm_lo 175 mV lower ff_hot still read -0.95 dB. From
  0 to +6 dBm the RF at the quad's common sources rises by 0.94 dB and at the gm drains by about
  0.85 dB. A likely cause, not proven, is that the common sources ride up with the LO peaks (their
  lowest point moves from 0.52 to 0.79 V at ff_hot) and part of the RF current is lost to their
  capacitance.
- The lower source Vds carries slightly less quad current, so the IF nodes sit about 20 mV higher,
  the gain rose by 0.36 to 0.44 dB, and P1dB at ff_hot fell by about 4 mV.
- The shorter resistor left the bias network's resistor row lower than its capacitor band. With
  res_high_po_1p41 at l = 12 um layout/bias_gen.py stopped, since the top plates had no track to
  drop to. With res_high_po_2p85 at l = 26 um the drop track sat 0.655 um from the capm edge, and
  DRC failed on capm.11, capm.2b_a, met3.2 and met3.3d (l = 28 um passed at 1.655 um and l = 27 um
  failed at 1.155 um). The band now rises so that every drop keeps 1.65 um from the capm.
- The first `make results` after the row landed stopped on `row lo_drive_loss has a figure but
  no known testbench`, since coqara/results.py tags each command testbench by its module and did
  not know lo_drive. It now tags lo_drive as the whole mixer, extracted where the mixer is drawn.
- The row lo_drive_loss holds the gain at +6 dBm less the gain at 0 dBm within 1 dB at every
  corner, on the testbench lo_drive (the conversion deck at both LO powers side by side, about 62
  s of CPU a corner for the two decks, derived from the five-deck lo_power run).

Figures are from `signoff sim signoff/coqara.toml lo_power --corner C` on commits 540c0f2 (before)
and 8bff4d2 (after). In the whole run of commit 3189e50 lo_drive_loss read -0.60, -0.78 and -0.94
dB at tt, ss_cold and ff_hot.

## The strong LO at the crossings

At the crossings of the specification's ranges the gain at +6 dBm of LO fell 1.47 dB below its 0
dBm figure at ff_cold_high (ff, -40 C, 1.98 V, high passives) and 1.04 dB at ff_hot_lowv (ff, 85
C, 1.62 V), against the 1 dB of lo_drive_loss, while ss_hot_low read -0.26 dB (`signoff sim
signoff/crossings/coqara.toml lo_drive` on the design of commit 3189e50). The locked corners hold.

- Cause: not traced. Both crossings are fast corners, where the switches keep several hundred mV
  of margin at the LO peaks (583 mV at ff_hot), so the loss is the part that the lower LO common
  mode does not reach, the same one left at ff_hot (Gain that collapsed with a strong LO).
- Left: signoff/pending lists the crossings as crossing_lo_drive. A smaller common-source
  capacitance, or a replica that sets vcm_lo from the IF level, is the next lever.

## The rest of the assembly's LO leakage

The assembly still lost about 10 dB of isolation against the core alone, LO-IF 56.6 against 65.7
dB and LO-RF 66.8 against 78.6 dB at ss_cold. We traced it by extraction and by editing copies of
the extracted netlist, each run through the conversion testbench at ss_cold. That harness gave
the whole run's figures back exactly (56.57 and 66.79 dB on the assembly, 65.72 and 78.60 dB on
the core alone).

- Cause, LO-IF: the lo_n exit ran 0.3 um beside a vss met5 strap and the lo_p exit did not, so
  lo_n carried 30.57 fF against lo_p's 28.65 fF. The LO balun turned that imbalance into common
  mode, and vcm_lo carried 2.1 mV at f_LO against 40 uV with the core alone. That common mode
  reached the IF through the quad. Adding 1.92 fF on lo_p in the netlist gave 61.9 dB, and also
  setting the LO-to-ifc capacitance back to the core's values gave 67.1 dB. The reverse, 1.92 fF
  on lo_n with the assembly's LO-to-ifc extras added to the core alone, took it from 65.7 to 54.7
  dB.
- Cause, LO-RF: each met4 exit crossed the core's rf, pg and ifc trunks on its own side, 0.14 to
  0.18 fF a crossing and nothing to cancel between p and n. Removing those 0.67 fF of LO-to-RF
  and LO-to-PMOS-gate coupling gave 77.9 dB, and adding the same four capacitors to the core
  alone took it from 78.6 to 67.2 dB.
- The supply carries no LO in these testbenches, since vdd is an ideal source and Magic extracts
  no resistance. The bias network's outputs pick up a little LO where the exits cross their
  runners (392 uV on pb_load and 118 uV on nb_buf at ss_cold), and removing those couplings moved
  neither isolation.
- Fix: both LO exits leave at one height, as mirror images, and cross the rf, pg and ifc trunks on
  a met5 bridge over a vss met4 shield tied to the core's vss trunk. The shield reaches 4 um past
  the trunks and 6 um past the bridge, since narrower shields (1 and 0.7 um, then 2 and 1.5 um,
  then 4 and 3 um) left 64.4 to 65.5 dB LO-IF and 73.8 to 76.3 dB LO-RF at ss_cold through
  fringe capacitance. The met5 straps keep 4 um from the bridges. lo_p and lo_n now carry 30.60
  and 30.67 fF, and the macro keeps its size.
- A first shield sat 0.3 um from a supply stub, which KLayout (m4.5ab) and Magic (met4.5b) flag
  beside met4 wider than 3 um. The shield now keeps 0.4 um clear around it.
- LO-RF is still 1.4 to 1.5 dB under the core alone, and that remainder was not traced. No supply
  impedance was simulated.
- In the whole run of commit 3189e50, with the lower LO common mode as well, lo_if_isolation read
  66.03, 66.14 and 65.83 dB and lo_rf_isolation 77.80, 77.12 and 79.02 dB at tt, ss_cold and
  ff_hot, against 56.6 and 66.8 dB at worst before.

## CI over its time

The clean-clone run of `bash .ci/run` on commit f0cee7e, with an empty HOME, passed in 47 min 24 s
and 298 core-minutes of user time, against the aim of 30 min and 180 core-minutes and the 17 min
08 s and 98 core-minutes of the last landing. signoff/coqara.toml's spec alone took 1,212 s, and
in its run folders each conversion run took about 300 s of wall time and each compression corner
about 750 s.

- What was measured: `signoff sim signoff/coqara.toml conversion --corner tt --samples 0 -j 2`
  (extraction and two decks) took 115.6 s of CPU on the current mixer and 130.6 s on the landed
  one of commit 0d6cb82, run side by side on an idle machine. A single run costs no more than it
  did.
- What was added: the lo_drive testbench (two conversion decks a corner) and two faults, one of
  which reruns the model testbench at three corners. By the per-run figures above these add
  roughly 15 to 20 core-minutes.
- Cause: not traced. The rest of the growth came while every testbench ran side by side on a fully
  loaded machine (load average near 29 on 8 cores), where each process's CPU time grows.
- Left: signoff/pending lists it as target_ci_time.

