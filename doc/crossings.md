# Crossings

The locked corners pair slow transistors with cold and high passives, and fast transistors with hot
and low passives. The specification's ranges also allow the crossings below, so each block's
shortest testbench was run once at each of them, outside CI. The corners are defined in
signoff/crossings/coqara.toml and signoff/crossings/coqara_iq.toml, which include the whole
configurations, so the whole-mixer testbenches ran on the extracted macro (and the pair's on the
extracted I/Q core, buffers and bias network) and the `_schematic` ones on the schematic
sub-blocks.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | high |
| ff_hot_lowv | ff | 1.62 V | 85 C | low |

Every figure below came from `signoff sim signoff/crossings/coqara.toml BENCH --corner
ss_hot_low,ff_cold_high,ff_hot_lowv --samples N -j 4` (and the same on
signoff/crossings/coqara_iq.toml), with N = 30 for the offset testbenches and 0 otherwise, on the
netlists and drawn cells of commit 3189e50, with the buffer, the bias network and the assembled
mixer drawn. One project row is missed, lo_drive_loss at ff_cold_high and ff_hot_lowv, and
signoff/pending lists it as crossing_lo_drive. The project's row gain_low_supply runs the
conversion testbench at 1.62 V at every locked corner.

## Single mixer

| Testbench | Figure | ss_hot_low | ff_cold_high | ff_hot_lowv | Limit |
|---|---|---|---|---|---|
| conversion | gain_db, extracted | 20.86 | 23.17 | 19.46 | at least 16 |
| conversion | gain_db at 1.62 V, extracted | 20.86 | 20.71 | 19.46 | at least 16 |
| conversion | lo_if_isolation_db, extracted | 67.4 | 64.6 | 66.6 | at least 35 |
| conversion | lo_rf_isolation_db, extracted | 77.5 | 78.8 | 79.0 | at least 45, stretch |
| conversion | cm_spur_mv, extracted | 0.52 | 0.98 | 0.50 | at most 10 |
| conversion | power_mw, extracted | 9.73 | 8.68 | 9.87 | at most 18 at tt only |
| conversion | gate_transfer_db, extracted | 9.45 | 9.71 | 9.68 | |
| lo_drive | gain_change_db, +6 less 0 dBm of LO, extracted | -0.26 | -1.47 | -1.04 | within 1 |
| compression | p1db_mv, extracted | 30.4 | 42.9 | 37.9 | at least 25 |
| compression | p1db_error_db, model | -0.12 | -0.18 | -0.52 | within 1 |
| compression_schematic | p1db_mv, schematic | 23.3 | 31.6 | 29.1 | |
| compression_schematic | gm pair margin, mV | 403 | 931 | 617 | at least 0 |
| compression_schematic | PMOS margin, mV | 605 | 666 | 386 | at least 0 |
| compression_schematic | load pair margin, mV | -227 | -279 | -247 | |
| compression_schematic | switch margin, mV | 446 | 596 | 496 | |
| compression_schematic | sink margin, mV | 197 | 397 | 238 | |
| ifz | re_z_min_ohm, extracted | 50.4 | 57.5 | 58.5 | at least 0 |
| ifz_schematic | k_if | 1.89 | 1.95 | 1.88 | at most 3 |
| ifz_schematic | k_1ghz | 2.05 | 2.01 | 1.80 | at most 3 |
| step | if_tone_dbv, extracted | -118.8 | -103.4 | -120.7 | at most -60 |
| offset | offset_lo_high_mv, 3 sigma of 30 | 17.8 | 29.7 | 18.3 | within 40 |
| offset | offset_lo_low_mv, 3 sigma of 30 | -14.0 | -23.0 | -14.5 | within 40 |
| noise | nf_dsb_db, schematic | 5.54 | 4.33 | 5.62 | at most 10 |

The gain at +6 dBm of LO falls 1.47 dB below its 0 dBm figure at ff_cold_high and 1.04 dB at
ff_hot_lowv, past the 1 dB of the project's row lo_drive_loss, which the locked corners meet at
-0.94 dB or better. The switches keep their margin at the fast corners, so the loss is not
triode. It is not traced yet and stands in signoff/pending. The load pair leaves saturation at the
1 dB point at every crossing, as it does at the locked corners, so ML sets P1dB. The least P1dB is
30.4 mV at ss_hot_low, 5.4 mV above the limit and under the 35 mV target. The least gain is 19.46
dB at ff, 85 C, 1.62 V, 3.46 dB above the limit.

## Bias network

| Testbench | Figure | ss_hot_low | ff_cold_high | ff_hot_lowv | Limit |
|---|---|---|---|---|---|
| startup | core_current_ua | 111.1 | 56.2 | 108.7 | at least 25 |
| enable | core_on_ua | 111.1 | 56.2 | 108.8 | at least 25 |
| enable | off_current_ua | 0.0035 | 0.00031 | 0.013 | at most 1 |
| enable | off_shift_mv | 0.054 | 0.088 | 0.046 | at most 1 |
| servo | servo_pm_deg | 90.5 | 97.2 | 99.0 | at least 60 |
| servo | servo_start_ns | 265 | 445 | 251 | at most 1000 |

The constant-gm core starts on a 1 us supply ramp with en tied high and after en rises at every
crossing. Its current spans 56 to 111 uA, as it tracks 1/R and the temperature, and the gm-stage
servo follows it with more than 90 degrees of phase margin and settles within 445 ns of en. The
IF output does not settle within 200 ns of en at every corner. Its DC level follows the gm-stage
servo, which settles within servo_start, and then the IF load's coupling capacitor.

## I/Q pair

Where the two channels differ, the worse one is given.

| Testbench | Figure | ss_hot_low | ff_cold_high | ff_hot_lowv | Limit |
|---|---|---|---|---|---|
| conversion_iq | gain_db, extracted | 20.82 | 23.34 | 19.65 | at least 16 |
| conversion_iq | gain_db at 1.62 V, extracted | 20.82 | 20.97 | 19.65 | at least 16 |
| conversion_iq | lo_if_isolation_db, extracted | 59.8 | 54.4 | 58.7 | at least 35 |
| conversion_iq | image_rejection_db, extracted | 51.4 | 50.0 | 51.6 | at least 30 |
| conversion_iq | iq_phase_error_deg, extracted | -0.24 | -0.30 | -0.24 | |
| conversion_iq | power_mw, extracted | 11.36 | 10.95 | 11.56 | at most 18 at tt only |
| compression_iq | p1db_mv, extracted | 29.9 | 42.8 | 35.5 | at least 25 |
| ifz_iq | re_z_min_ohm, extracted | 54.9 | 62.2 | 61.0 | at least 0 |
| ifz_iq_schematic | k_if | 1.80 | 1.81 | 1.78 | at most 3 |
| ifz_iq_schematic | k_1ghz | 1.91 | 1.64 | 1.67 | at most 3 |
| step_iq | if_tone_dbv, extracted | -118.2 | -105.0 | -119.6 | at most -60 |
| offset_iq | offset_lo_high_mv, larger channel, 3 sigma of 30 | -19.2 | -30.5 | -19.6 | within 40 |
| offset_iq | offset_lo_low_mv, larger channel, 3 sigma of 30 | -19.9 | 29.8 | -20.3 | within 40 |
| offset_iq | each channel alone, LO high, 3 sigma of 30 | -15.2 | -24.0 | -15.5 | within 40 |
| offset_iq | each channel alone, LO low, 3 sigma of 30 | 17.4 | 25.7 | 17.8 | within 40 |
| noise_iq | nf_dsb_db, schematic | 6.18 | 4.88 | 6.30 | at most 10 |
| lo_lo_iq | lo_lo_isolation_db, extracted | 119.9 | 120.1 | 120.0 | at least 40, stretch |
| servo_iq | servo_pm_deg | 91.0 | 97.7 | 99.6 | at least 60 |
| servo_iq | servo_start_ns | 267 | 448 | 253 | at most 1000 |

Every row of the pair holds at the crossings. The offset rows read one value a sample, the larger
of the two channels' offsets with its sign, and that reading is largest at ff_cold_high, -30.5 mV
with the LO held high, 9.5 mV inside the limit, with each channel alone at 25.7 mV or less.
