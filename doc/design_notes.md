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
