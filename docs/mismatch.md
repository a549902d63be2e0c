# Mismatch, run once (schematic)

Run `make mismatch` of 2026-12-24 01:19 UTC, outside CI, one ngspice at a time:

- `signoff sim signoff/yamaq.toml breakdown --corner ss_cold --samples 30 -j 1`:
  the breakdown bench (one avalanche at VREF_MAX, the dead time's steps) with
  the kit's mismatch models and fixed seeds (sample k, seed k), at ss_cold (ss,
  VDD 1.62 V, VDDH 4.5 V, -40 C, res and cap high); signoff takes samples at a
  non-typical corner when `--corner` names it;
- `signoff sim benches/crossings.toml sense --corner tt,ss_hot,ss_cold,ff_hot,ff_cold --samples 30 -j 1`:
  the Schmitt's DC thresholds (benches/blocks/yamaq_sense_tb.sp, a bench entry
  of benches/crossings.toml so that signoff supplies the models, the corner and
  the mismatch), at each of these corners.

This page was written by `benches/mismatch_table.py` from each sample's own log.
Every figure is from **schematic** netlists. Worst is the sample with the least
room to its bound; sigma is the samples' standard deviation (n - 1); the
3-sigma edge is the mean plus or minus three sigma toward the nearer bound.

| figure | corner | limit or budget | worst (sample) | mean | sigma | 3-sigma edge | samples |
|---|---|---|---|---|---|---|---|
| breakdown.dead_ns | ss_cold | limit: dead time <= 4.0 ns (row dead_time_min) | 3.322 (sample 7) | 3.23 | 0.0401 | 3.351 | all 30 within |
| breakdown.off_ns | ss_cold | budget: about 0.15 ns, anode back at 0.3 V to the reset path open (cells/yamaq_reset.spice; docs/failures.md 17) | 0.1112 (sample 26) | 0.1086 | 0.00113 | 0.112 | all 30 within |
| breakdown.rst_mr_ns | ss_cold | none: RST to MR's gate past threshold has no budget of its own; reported | 0.1473 (sample 8) | 0.1312 | 0.00566 | 0.1482 | no bound |
| breakdown.margin_ns | ss_cold | limit: >= 0.2 ns (row quench_margin, review R1) | 1.727 (sample 1) | 1.79 | 0.0423 | 1.663 | all 30 within |
| sense.vtp | tt | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.8519 (sample 15) | 0.832 | 0.00681 | 0.8524 | all 30 within |
| sense.vtp | ss_hot | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.8457 (sample 15) | 0.8268 | 0.00658 | 0.8466 | all 30 within |
| sense.vtp | ss_cold | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.9096 (sample 15) | 0.8884 | 0.00714 | 0.9099 | **2 of 30 past it** |
| sense.vtp | ff_hot | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.7536 (sample 16) | 0.7665 | 0.00635 | 0.7474 | all 30 within |
| sense.vtp | ff_cold | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.8509 (sample 15) | 0.8297 | 0.00718 | 0.8512 | all 30 within |
| sense.vtm | tt | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.5773 (sample 30) | 0.5909 | 0.00602 | 0.5728 | all 30 within |
| sense.vtm | ss_hot | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.4953 (sample 30) | 0.5107 | 0.00666 | 0.4907 | all 30 within |
| sense.vtm | ss_cold | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.4873 (sample 30) | 0.5054 | 0.00904 | 0.4782 | all 30 within |
| sense.vtm | ff_hot | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.5739 (sample 30) | 0.5855 | 0.00559 | 0.5687 | all 30 within |
| sense.vtm | ff_cold | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.639 (sample 30) | 0.6507 | 0.00594 | 0.6329 | all 30 within |

## Runs

| sim | exit status |
|---|---|
| breakdown | 0 |
| sense | 0 |

## Verdict

Samples past their limit or budget:
- sense.vtp at ss_cold: samples 15, 24 (worst 0.9096, sample 15)
