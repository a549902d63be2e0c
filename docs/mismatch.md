# Mismatch, run once (front end, hold-off and bias extracted)

Run `make mismatch` of 2026-12-24 22:57 UTC, outside CI, one ngspice at a time:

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
The breakdown bench simulates the front end, the hold-off and the bias **extracted**
(C only, as signoff/yamaq.toml lists them) and the routed divider; the Schmitt's
bench simulates yamaq_sense's **schematic**.
Worst is the sample with the least
room to its bound; sigma is the samples' standard deviation (n - 1); the
3-sigma edge is the mean plus or minus three sigma toward the nearer bound.

| figure | corner | limit or budget | worst (sample) | mean | sigma | 3-sigma edge | samples |
|---|---|---|---|---|---|---|---|
| breakdown.dead_ns | ss_cold | limit: dead time <= 4.0 ns (row dead_time_min) | 3.576 (sample 11) | 3.496 | 0.0356 | 3.602 | all 30 within |
| breakdown.off_ns | ss_cold | budget: about 0.15 ns, anode back at 0.3 V to the reset path open (cells/yamaq_reset.spice; docs/failures.md 17) | 0.1049 (sample 22) | 0.102 | 0.00158 | 0.1067 | all 30 within |
| breakdown.rst_mr_ns | ss_cold | none: RST to MR's gate past threshold has no budget of its own; reported | 0.3165 (sample 9) | 0.2877 | 0.0158 | 0.335 | no bound |
| breakdown.margin_ns | ss_cold | limit: >= 0.2 ns (row quench_margin, review R1) | 1.704 (sample 2) | 1.782 | 0.0385 | 1.667 | all 30 within |
| sense.vtp | tt | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.8527 (sample 15) | 0.8328 | 0.0068 | 0.8532 | all 30 within |
| sense.vtp | ss_hot | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.8468 (sample 15) | 0.8281 | 0.00657 | 0.8478 | all 30 within |
| sense.vtp | ss_cold | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.9106 (sample 15) | 0.8896 | 0.00712 | 0.911 | **2 of 30 past it** |
| sense.vtp | ff_hot | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.7541 (sample 16) | 0.767 | 0.00634 | 0.748 | all 30 within |
| sense.vtp | ff_cold | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.8514 (sample 15) | 0.8302 | 0.00718 | 0.8517 | all 30 within |
| sense.vtm | tt | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.5751 (sample 30) | 0.5887 | 0.00603 | 0.5706 | all 30 within |
| sense.vtm | ss_hot | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.4917 (sample 30) | 0.5071 | 0.00669 | 0.487 | all 30 within |
| sense.vtm | ss_cold | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.4826 (sample 30) | 0.5007 | 0.0091 | 0.4734 | all 30 within |
| sense.vtm | ff_hot | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.5726 (sample 30) | 0.5843 | 0.00559 | 0.5675 | all 30 within |
| sense.vtm | ff_cold | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.6378 (sample 30) | 0.6495 | 0.00594 | 0.6317 | all 30 within |

## Runs

| sim | exit status |
|---|---|
| breakdown | 0 |
| sense | 0 |

## Verdict

Samples past their limit or budget:
- sense.vtp at ss_cold: samples 15, 24 (worst 0.9106, sample 15)
