# Crossings

The locked corners pair slow transistors with cold and high passives, and fast transistors with hot
and low passives. The specification's ranges also allow the crossings below, so each block's
shortest testbench was run once at each of them, outside CI. The corners are defined in
signoff/crossings/coqara.toml, which includes signoff/coqara.toml, so the whole-mixer testbenches
ran on the extracted core and the `_schematic` ones on the schematic sub-blocks.

| Crossing | Process | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_hot_low | ss | 1.62 V | 85 C | low |
| ff_cold_high | ff | 1.98 V | -40 C | high |
| ff_hot_lowv | ff | 1.62 V | 85 C | low |

Every figure below came from `signoff sim signoff/crossings/coqara.toml BENCH --corner
ss_hot_low,ff_cold_high,ff_hot_lowv --samples N -j 3`, with N = 30 for offset and 0 otherwise, on
the netlists and the drawn core of commit f089d26. No row was missed, so no case was added to the
configuration beyond the project's row gain_low_supply, which runs the conversion testbench at
1.62 V at every locked corner.

## Mixer core and buffer

| Testbench | Figure | ss_hot_low | ff_cold_high | ff_hot_lowv | Limit |
|---|---|---|---|---|---|
| conversion | gain_db, extracted | 21.07 | 22.58 | 19.22 | at least 16 |
| conversion | lo_if_isolation_db, extracted | 67.1 | 64.6 | 66.5 | at least 35 |
| conversion | cm_spur_mv, extracted | 0.59 | 1.08 | 0.52 | at most 10 |
| conversion | power_mw, extracted | 9.92 | 8.76 | 9.97 | at most 18 at tt only |
| conversion | gate_transfer_db, extracted | 9.35 | 9.58 | 9.58 | |
| compression | p1db_mv, extracted | 31.2 | 48.9 | 41.4 | at least 25 |
| compression | p1db_error_db, model | -0.08 | 0.18 | -0.20 | within 1 |
| compression_schematic | p1db_mv, schematic | 24.8 | 37.1 | 32.5 | |
| compression_schematic | gm pair margin, mV | 399 | 912 | 616 | at least 0 |
| compression_schematic | PMOS margin, mV | 603 | 651 | 383 | at least 0 |
| compression_schematic | load pair margin, mV | -215 | -331 | -224 | |
| compression_schematic | switch margin, mV | 262 | 319 | 313 | |
| compression_schematic | sink margin, mV | 173 | 358 | 224 | |
| ifz | re_z_min_ohm, extracted | 46.6 | 55.6 | 55.6 | at least 0 |
| ifz_schematic | k_if | 1.87 | 1.89 | 1.85 | at most 3 |
| ifz_schematic | k_1ghz | 2.14 | 1.98 | 1.77 | at most 3 |
| step | if_tone_dbv, extracted | -119.9 | -105.2 | -122.2 | at most -60 |
| offset | offset_lo_high_mv, 3 sigma of 30 | 18.7 | 30.6 | 19.3 | within 40 |
| offset | offset_lo_low_mv, 3 sigma of 30 | 16.7 | 27.2 | 17.1 | within 40 |
| noise | nf_dsb_db, schematic | 5.54 | 4.34 | 5.64 | at most 10 |

The load pair leaves saturation at the 1 dB point at every crossing, as it does at the locked
corners, so ML sets P1dB there too. The least P1dB is 31.2 mV at ss_hot_low, where the stage
carries 3.4 mA, 6.2 mV above the limit and under the 35 mV target. The least gain is 19.22 dB at
ff, 85 C, 1.62 V, 3.22 dB above the limit, where the landed NMOS-only stage read 16.98 dB. k stays
within 1.77 to 2.14, inside the target of 1.6 to 2.6.

## Bias network

| Testbench | Figure | ss_hot_low | ff_cold_high | ff_hot_lowv | Limit |
|---|---|---|---|---|---|
| startup | core_current_ua | 110.5 | 56.0 | 108.0 | at least 25 |
| enable | core_on_ua | 110.6 | 56.0 | 108.0 | at least 25 |
| enable | settle_ns | 51.9 | 66.5 | 50.8 | at most 200 |
| enable | off_current_ua | 0.0034 | 0.00021 | 0.013 | at most 1 |
| enable | off_shift_mv | 0.054 | 0.088 | 0.046 | at most 1 |
| servo | servo_pm_deg | 91.5 | 98.3 | 100.4 | at least 60 |
| servo | servo_start_ns | 244 | 435 | 235 | at most 1000 |

The constant-gm core starts on a 1 us supply ramp with en tied high and after en rises at every
crossing. Its current spans 56 to 111 uA, as it tracks 1/R and the temperature, and the gm-stage
servo follows it with more than 90 degrees of phase margin and settles within 435 ns of en.

## I/Q pair

The I/Q pair ran at the same crossings from signoff/crossings/coqara_iq.toml, which includes
signoff/coqara_iq.toml, so the whole-pair testbenches ran on the extracted mixer_core_iq. Every
figure below came from `signoff sim signoff/crossings/coqara_iq.toml BENCH --corner
ss_hot_low,ff_cold_high,ff_hot_lowv --samples N -j 3`, with N = 30 for offset_iq and 0 otherwise,
on the netlists and the drawn core of commit 7296b30. Where the two channels differ, the worse one
is given.

| Testbench | Figure | ss_hot_low | ff_cold_high | ff_hot_lowv | Limit |
|---|---|---|---|---|---|
| conversion_iq | gain_db, extracted | 20.98 | 22.56 | 19.29 | at least 16 |
| conversion_iq | gain_db at 1.62 V, extracted | 20.98 | 20.10 | 19.29 | at least 16 |
| conversion_iq | lo_if_isolation_db, extracted | 58.0 | 53.1 | 57.0 | at least 35 |
| conversion_iq | image_rejection_db, extracted | 51.4 | 50.4 | 51.9 | at least 30 |
| conversion_iq | iq_phase_error_deg, extracted | -0.25 | -0.30 | -0.25 | |
| conversion_iq | power_mw, extracted | 11.66 | 10.96 | 11.71 | at most 18 at tt only |
| compression_iq | p1db_mv, extracted | 31.5 | 48.3 | 40.9 | at least 25 |
| ifz_iq | re_z_min_ohm, extracted | 50.3 | 59.7 | 57.1 | at least 0 |
| ifz_iq_schematic | k_if | 1.78 | 1.75 | 1.75 | at most 3 |
| ifz_iq_schematic | k_1ghz | 2.04 | 1.59 | 1.62 | at most 3 |
| step_iq | if_tone_dbv, extracted | -118.0 | -106.1 | -120.6 | at most -60 |
| offset_iq | offset_lo_high_mv, 3 sigma of 30 | 23.4 | 38.6 | 24.2 | within 40 |
| offset_iq | offset_lo_low_mv, 3 sigma of 30 | -25.0 | -41.0 | -25.7 | within 40 |
| offset_iq | each channel alone, LO high, 3 sigma of 30 | 19.0 | 31.1 | 19.6 | |
| offset_iq | each channel alone, LO low, 3 sigma of 30 | -20.0 | -33.6 | -20.6 | |
| noise_iq | nf_dsb_db, schematic | 6.18 | 4.91 | 6.32 | at most 10 |
| lo_lo_iq | lo_lo_isolation_db, extracted | 119.5 | 119.9 | 119.6 | at least 40, stretch |
| servo_iq | servo_pm_deg | 92.0 | 98.7 | 101.0 | at least 60 |
| servo_iq | servo_start_ns | 246 | 438 | 237 | at most 1000 |

The offset rows read one value a sample, the larger of the two channels' offsets with its sign,
which spreads wider than either channel. At ff_cold_high that figure reads -41.0 mV at three sigma
with the LO held low, 1.0 mV past the limit, while each channel alone reads -33.6 mV or less, as
against the single mixer's 30.6 mV there. signoff/pending lists the miss. The least P1dB is 31.5 mV at
ss_hot_low and the least gain 19.29 dB at ff, 85 C, 1.62 V, as in the single mixer. k at 1 GHz
falls to 1.59 at ff_cold_high, just under the 1.6 of the budget, while k at the IF stays 1.75.
