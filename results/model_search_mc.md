# Search of the real-number model over offset draws

Command: `make model-mc`, run on 2026-12-22.

The model (model/ducdrop_model.sv with the search RTL rtl/search.sv unchanged) ran with the parameters of model/params_typical.svh, 1000 times, each with its own draw of the three comparator offsets (Python random, seed 1). Each run follows the system bench: a hop at the fused code 1000, SearchStart at 6.2 us, then the level held at 0.9 V until 21 us, 0.1 mA, trim 10000. The undershoot is the settled VDDINT of the last 200 ns less the lowest VDDINT after the verification hop, and the landing is the lowest VDDINT within 20 ns of that hop.

## 1. Offset draws

Each offset is a zero-mean normal draw, referred to its comparator's input.

| Comparator | Sigma | Source |
|---|---|---|
| thr_comp | 11.97 mV | standard deviation of offset_mv over 10 fixed-seed mismatch samples of the thr_comp bench at typical (signoff sim signoff/thr_comp.toml thr_comp --samples 10), values -7.90 to 27.87 mV about a nominal 10.68 mV |
| flag_low StrongARM | 2.275 mV | a sixth of the 3 sigma range -5.45 to 8.20 mV of 10 samples in the pending list |
| flag_high StrongARM | 1.922 mV | a sixth of the 3 sigma range -5.67 to 5.86 mV of 10 samples in the pending list |

The nominal offset of the threshold comparator is inside the model's thresholds, which the model bench measures with the comparator in place, and the nominal offsets of both StrongARMs are parameters of their own, so each draw is the mismatch part alone.

## 2. Codes found

The codes the search ended on are counted below.

| DropCode | Runs |
|---|---|
| 0000 | 1 |
| 0001 | 8 |
| 0010 | 26 |
| 0011 | 93 |
| 0100 | 81 |
| 0101 | 157 |
| 0110 | 174 |
| 0111 | 184 |
| 1000 | 53 |
| 1001 | 120 |
| 1010 | 59 |
| 1011 | 26 |
| 1100 | 10 |
| 1101 | 7 |
| 1111 | 1 |

## 3. Undershoot and landing

The figures over every run with a verification hop are listed below.

| Figure | Lowest | Median | Highest | Mean | Sigma |
|---|---|---|---|---|---|
| undershoot after the search | 1.36 mV | 2.73 mV | 16.60 mV | 3.94 mV | 2.78 mV |
| landing of the verification hop | 0.8842 V | 0.8981 V | 0.9115 V | | |

## 4. Failures

13 of 1000 runs ended without Done, 0 fired no verification hop, and 0 had an undershoot above 30 mV.

Every such run is listed below with its offsets.

| Draw | thr_comp | flag_low | flag_high | DropCode | Done | Landing | Landing less low-flag level | Undershoot |
|---|---|---|---|---|---|---|---|---|
| 21 | -17.16 mV | -1.73 mV | 1.46 mV | 1001 | 0 | 0.8910 V | -0.18 mV | 9.83 mV |
| 27 | -14.79 mV | 1.06 mV | -1.07 mV | 1001 | 0 | 0.8950 V | -0.25 mV | 5.77 mV |
| 182 | -11.67 mV | -2.34 mV | 3.10 mV | 1000 | 0 | 0.8901 V | -0.11 mV | 10.66 mV |
| 223 | 14.50 mV | 0.07 mV | -1.10 mV | 0011 | 0 | 0.8935 V | -0.30 mV | 7.29 mV |
| 264 | -26.23 mV | 0.64 mV | 4.57 mV | 1011 | 0 | 0.8938 V | -0.82 mV | 6.96 mV |
| 294 | -14.15 mV | 1.75 mV | -0.58 mV | 1001 | 0 | 0.8960 V | -0.26 mV | 4.76 mV |
| 306 | -8.33 mV | -1.00 mV | 1.48 mV | 0111 | 0 | 0.8921 V | -0.09 mV | 8.66 mV |
| 389 | 21.75 mV | 0.19 mV | 2.47 mV | 0010 | 0 | 0.8937 V | -0.29 mV | 7.11 mV |
| 556 | 11.93 mV | 1.37 mV | -3.88 mV | 0100 | 0 | 0.8955 V | -0.19 mV | 5.25 mV |
| 580 | -0.09 mV | 1.50 mV | -1.24 mV | 0110 | 0 | 0.8954 V | -0.57 mV | 5.44 mV |
| 601 | -16.48 mV | -1.05 mV | -1.52 mV | 1001 | 0 | 0.8920 V | -0.18 mV | 8.81 mV |
| 676 | 19.39 mV | 4.81 mV | -1.05 mV | 0011 | 0 | 0.9006 V | -0.22 mV | 1.42 mV |
| 916 | -16.63 mV | -1.01 mV | 0.15 mV | 1001 | 0 | 0.8920 V | -0.23 mV | 8.81 mV |
