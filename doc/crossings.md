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

Every figure below came from `signoff sim signoff/crossings/coqara.toml BENCH --corner CROSSING
--samples N`, with N = 30 for offset and 0 otherwise, on the netlists of this commit. Nothing
missed a row, so no case was added to the configuration beyond the project's row
gain_low_supply, which runs the conversion testbench at 1.62 V at every locked corner.

## Mixer core and buffer

| Testbench | Figure | ss_hot_low | ff_cold_high | ff_hot_lowv | Limit |
|---|---|---|---|---|---|
| conversion | gain_db, extracted | 17.95 | 20.52 | 16.98 | at least 16 |
| conversion | lo_if_isolation_db, extracted | 64.2 | 61.8 | 63.6 | at least 35 |
| conversion | cm_spur_mv, extracted | 0.54 | 1.03 | 0.48 | at most 10 |
| conversion | power_mw, extracted | 13.74 | 12.08 | 13.61 | at most 18 at tt only |
| compression | p1db_mv, extracted | 51.1 | 63.4 | 61.0 | at least 25 |
| compression_schematic | p1db_mv, schematic | 36.6 | 42.8 | 42.5 | |
| compression_schematic | gm pair margin, mV | 164 | 934 | 363 | |
| compression_schematic | load pair margin, mV | -200 | -285 | -234 | |
| compression_schematic | switch margin, mV | 269 | 335 | 305 | |
| compression_schematic | sink margin, mV | 159 | 346 | 200 | |
| ifz | re_z_min_ohm, extracted | 47.6 | 50.3 | 54.2 | at least 0 |
| ifz_schematic | k_if | 1.88 | 1.88 | 1.85 | at most 3 |
| ifz_schematic | k_1ghz | 2.32 | 2.17 | 1.89 | at most 3 |
| step | if_tone_dbv, extracted | -113.9 | -112.1 | -115.7 | at most -60 |
| offset | offset_lo_high_mv, 3 sigma of 30 | 16.0 | 26.5 | 16.5 | within 40 |
| offset | offset_lo_low_mv, 3 sigma of 30 | 14.5 | 24.5 | 14.9 | within 40 |

The load pair leaves saturation at the 1 dB point at every crossing, as it does at the locked
corners, so ML sets P1dB there too. k stays within 1.85 to 2.32, inside the target of 1.6 to 2.6.
The least gain is at ff, 85 C, 1.62 V, 0.98 dB above the limit on the extracted core and 18.7 dB on
the schematic.

## Bias network

| Testbench | Figure | ss_hot_low | ff_cold_high | ff_hot_lowv | Limit |
|---|---|---|---|---|---|
| startup | core_current_ua | 110.5 | 56.0 | 108.0 | at least 25 |
| enable | core_on_ua | 110.5 | 56.0 | 108.0 | at least 25 |
| enable | settle_ns | 128.0 | 152.5 | 111.1 | at most 200 |
| enable | off_current_ua | 0.0038 | 0.00024 | 0.013 | at most 1 |
| enable | off_shift_mv | 0.045 | 0.087 | 0.0036 | at most 1 |

The constant-gm core starts on a 1 us supply ramp with en tied high and after en rises at every
crossing. Its current spans 56 to 111 uA, as it tracks 1/R and the temperature.
