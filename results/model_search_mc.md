# Search of the real-number model over offset draws

Command: `make model-mc`, run on 2026-12-23.

The model (model/ducdrop_model.sv with the search RTL rtl/search.sv) ran with the parameters that model/params_typical.svh held then, 1000 times, each with its own draw of the five offsets below (Python random, seed 1). Each run follows the system bench: a hop at the fused code 1000, FuseRaise 1000, Arm high, SearchStart at 6.2 us with SelectHigh low, 0.1 mA, trim 10000, until 30 us. The search ends with the select given back to SelectHigh, so its last hop is a down-hop at the code found. The undershoot is the settled VDDINT of the last 200 ns less the lowest VDDINT after that hop, the landing is the lowest VDDINT within 20 ns of it, and the up-hop peak is the highest VDDINT of the raise verification.

At that run the raise path's parameters were still the design's estimates (raise thresholds 0.92 V plus 13.3 mV a code, a raiser of 20 mA flat, 0.5 ns through raise_comp, 1 ns through raise_driver each way, the over-voltage stop at 1.15 V). The committed parameters now come from the block simulations of the raise path (raise thresholds 0.98 V plus 12.0 mV a code, about 19.9 mA, the stop at 1.17 V), and this record has not been made again with them.

## 1. Offset draws

Each offset is a zero-mean normal draw, referred to its comparator's input.

| Comparator | Sigma | Source |
|---|---|---|
| thr_comp | 11.97 mV | standard deviation of offset_mv over 10 fixed-seed mismatch samples of the thr_comp bench at typical (signoff sim signoff/thr_comp.toml thr_comp --samples 10), values -7.90 to 27.87 mV about a nominal 10.68 mV |
| flag_low StrongARM | 2.275 mV | a sixth of the 3 sigma range -5.45 to 8.20 mV of 10 samples in the pending list |
| flag_high StrongARM | 1.922 mV | a sixth of the 3 sigma range -5.67 to 5.86 mV of 10 samples in the pending list |
| ldo_ota | 2.511 mV | a sixth of the 3 sigma range -12.34 to 10.26 mV at VDDINT of the ota_offset_0v9 row over 10 samples (results/signoff_model_logic.md), times 0.6 / 0.9 |
| raise_comp | 11.97 mV | that of thr_comp, because raise_comp is not yet simulated |

The nominal offset of the threshold comparator is inside the model's thresholds, which the model bench measures with the comparator in place, and the nominal offsets of both StrongARMs are parameters of their own, so each draw is the mismatch part alone. The OTA's offset moves both levels by their ratio to VREF and leaves the flags where they are.

## 2. Codes found

The codes the search ended on are counted below.

| DropCode | Runs |
|---|---|
| 0001 | 8 |
| 0010 | 25 |
| 0011 | 88 |
| 0100 | 66 |
| 0101 | 176 |
| 0110 | 179 |
| 0111 | 189 |
| 1000 | 42 |
| 1001 | 124 |
| 1010 | 57 |
| 1011 | 34 |
| 1100 | 6 |
| 1101 | 4 |
| 1110 | 1 |
| 1111 | 1 |

The raise codes are counted below.

| RaiseCode | Runs |
|---|---|
| 0101 | 3 |
| 0110 | 11 |
| 0111 | 32 |
| 1000 | 100 |
| 1001 | 194 |
| 1010 | 264 |
| 1011 | 203 |
| 1100 | 123 |
| 1101 | 52 |
| 1110 | 15 |
| 1111 | 3 |

## 3. Undershoot and landing

The figures over every run with a verification hop are listed below.

| Figure | Lowest | Median | Highest | Mean | Sigma |
|---|---|---|---|---|---|
| undershoot after the search | 1.38 mV | 3.05 mV | 19.00 mV | 4.68 mV | 3.80 mV |
| landing of the last down-hop | 0.8861 V | 0.8979 V | 0.9113 V | | |
| up-hop peak of the raise verification | 1.1951 V | 1.2087 V | 1.2229 V | | |

## 4. Failures

27 of 1000 runs ended without Done, 0 fired no last down-hop, and 0 had an undershoot above 30 mV, 0 of them with Done.

Every such run is listed below with its offsets.

| Draw | thr_comp | flag_low | flag_high | ldo_ota | raise_comp | DropCode | RaiseCode | Done | Landing | Landing less low-flag level | Undershoot | Peak |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 7 | 2.42 mV | 1.52 mV | -2.09 mV | -1.01 mV | -5.99 mV | 0110 | 1010 | 0 | 0.9000 V | 4.04 mV | 1.49 mV | 1.1997 V |
| 23 | 14.23 mV | 2.62 mV | -2.64 mV | 1.35 mV | -21.08 mV | 0100 | 1100 | 0 | 0.8988 V | 1.18 mV | 4.06 mV | 1.2052 V |
| 37 | -3.14 mV | 4.14 mV | -3.83 mV | -0.85 mV | -13.68 mV | 0111 | 1011 | 0 | 0.9004 V | 0.52 mV | 1.51 mV | 1.2005 V |
| 54 | 21.01 mV | 3.01 mV | -3.68 mV | 4.61 mV | 8.41 mV | 0011 | 1000 | 0 | 0.9035 V | 5.34 mV | 4.21 mV | 1.2132 V |
| 98 | 14.64 mV | 2.55 mV | -4.77 mV | -1.82 mV | 2.24 mV | 0100 | 1001 | 0 | 0.8993 V | 1.80 mV | 1.54 mV | 1.1983 V |
| 142 | 7.71 mV | 4.45 mV | -2.52 mV | 1.70 mV | -4.48 mV | 0110 | 1010 | 0 | 0.9084 V | 8.10 mV | 2.19 mV | 1.2056 V |
| 168 | -5.31 mV | 4.69 mV | -3.14 mV | -2.91 mV | 9.85 mV | 1001 | 1000 | 0 | 0.9102 V | 9.53 mV | 3.83 mV | 1.1970 V |
| 214 | -22.49 mV | 3.13 mV | -0.92 mV | -1.43 mV | -4.09 mV | 1011 | 1010 | 0 | 0.8999 V | 1.50 mV | 1.55 mV | 1.1993 V |
| 374 | -8.25 mV | 3.40 mV | -5.94 mV | -3.49 mV | -19.88 mV | 1001 | 1100 | 0 | 0.9049 V | 6.15 mV | 2.97 mV | 1.1974 V |
| 391 | -11.79 mV | 7.21 mV | -0.48 mV | 1.40 mV | 6.53 mV | 1010 | 1001 | 0 | 0.9084 V | 3.95 mV | 2.25 mV | 1.2053 V |
| 433 | 3.30 mV | -1.43 mV | -6.03 mV | -3.61 mV | -2.48 mV | 0101 | 1001 | 0 | 0.8922 V | 0.59 mV | 3.21 mV | 1.1951 V |
| 438 | -19.02 mV | 1.70 mV | -3.28 mV | 2.52 mV | -5.94 mV | 1010 | 1010 | 0 | 0.8970 V | 0.80 mV | 7.56 mV | 1.2080 V |
| 466 | -11.04 mV | 2.78 mV | -1.40 mV | -0.76 mV | 10.42 mV | 1001 | 1000 | 0 | 0.9013 V | 3.49 mV | 1.61 mV | 1.1999 V |
| 471 | 20.80 mV | 4.01 mV | -0.20 mV | 0.77 mV | 28.36 mV | 0011 | 0110 | 0 | 0.9033 V | 3.68 mV | 1.58 mV | 1.2031 V |
| 475 | -18.35 mV | 4.86 mV | -0.10 mV | 1.15 mV | -17.47 mV | 1011 | 1100 | 0 | 0.9070 V | 6.06 mV | 2.08 mV | 1.2038 V |
| 513 | 11.81 mV | 2.68 mV | -2.12 mV | -3.95 mV | -12.52 mV | 0101 | 1011 | 0 | 0.9051 V | 7.36 mV | 3.15 mV | 1.1977 V |
| 607 | -9.69 mV | 3.59 mV | -1.09 mV | -0.38 mV | 11.03 mV | 1001 | 1000 | 0 | 0.9031 V | 4.05 mV | 1.79 mV | 1.2007 V |
| 646 | -7.41 mV | 4.21 mV | -3.15 mV | 2.77 mV | -7.28 mV | 1001 | 1010 | 0 | 0.9069 V | 6.89 mV | 1.67 mV | 1.2090 V |
| 718 | -11.27 mV | 3.04 mV | -0.55 mV | 1.04 mV | -4.09 mV | 1001 | 1010 | 0 | 0.9009 V | 2.67 mV | 1.59 mV | 1.2039 V |
| 737 | 1.16 mV | 5.87 mV | 0.97 mV | -0.61 mV | -16.44 mV | 0111 | 1100 | 0 | 0.9073 V | 4.88 mV | 2.62 mV | 1.2038 V |
| 825 | -7.04 mV | 4.62 mV | -2.86 mV | 1.14 mV | 1.57 mV | 1001 | 1001 | 0 | 0.9075 V | 6.93 mV | 2.17 mV | 1.2051 V |
| 891 | -7.23 mV | 4.51 mV | -2.85 mV | -1.47 mV | 8.78 mV | 1001 | 1000 | 0 | 0.9072 V | 6.74 mV | 2.83 mV | 1.1987 V |
| 893 | -19.92 mV | 6.23 mV | -2.66 mV | -0.99 mV | 7.77 mV | 1011 | 1001 | 0 | 0.9043 V | 1.39 mV | 2.16 mV | 1.2065 V |
| 978 | -4.93 mV | 4.92 mV | -2.14 mV | 3.39 mV | -12.29 mV | 1000 | 1011 | 0 | 0.9008 V | -0.23 mV | 5.11 mV | 1.2101 V |
| 980 | 1.63 mV | 2.82 mV | -2.13 mV | 1.46 mV | 1.99 mV | 0110 | 1001 | 0 | 0.8990 V | 1.07 mV | 4.04 mV | 1.2057 V |
| 985 | -10.99 mV | 2.87 mV | -3.10 mV | -3.94 mV | 10.08 mV | 1001 | 1000 | 0 | 0.9009 V | 2.97 mV | 2.35 mV | 1.1970 V |
| 999 | 9.86 mV | 4.70 mV | -2.65 mV | 2.64 mV | -4.28 mV | 0101 | 1010 | 0 | 0.9022 V | 1.47 mV | 2.62 mV | 1.2076 V |
