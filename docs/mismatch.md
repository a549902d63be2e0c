# Mismatch, run once (front end, hold-off and bias extracted)

Run `make mismatch` of 2026-12-25 04:30 UTC, outside CI (-j is how many ngspice, one
thread each, signoff runs side by side):

- `signoff sim signoff/yamaq.toml breakdown --corner ss_cold,ss_hot --samples 30 -j 4`:
  the breakdown bench (one avalanche at VREF_MAX, the dead time's steps) with
  the kit's mismatch models and fixed seeds (sample k, seed k), at
  ss_cold (ss, VDD 1.62 V, VDDH 4.5 V, -40 C, res high, cap high) and
  ss_hot (ss, VDD 1.62 V, VDDH 4.5 V, 105 C, res high, cap high);
  signoff takes samples at a non-typical corner when `--corner` names it;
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
| breakdown.dead_ns | ss_cold | limit: dead time <= 4.0 ns (row dead_time_min) | 3.657 (sample 13) | 3.569 | 0.0372 | 3.681 | all 30 within |
| breakdown.dead_ns | ss_hot | limit: dead time <= 4.0 ns (row dead_time_min) | 3.777 (sample 12) | 3.703 | 0.0346 | 3.807 | all 30 within |
| breakdown.off_ns | ss_cold | budget: about 0.15 ns, anode back at 0.3 V to the reset path open (cells/yamaq_reset.spice; docs/failures.md 17) | 0.1102 (sample 22) | 0.1072 | 0.00126 | 0.111 | all 30 within |
| breakdown.off_ns | ss_hot | budget: about 0.15 ns, anode back at 0.3 V to the reset path open (cells/yamaq_reset.spice; docs/failures.md 17) | 0.1303 (sample 3) | 0.1265 | 0.0014 | 0.1307 | all 30 within |
| breakdown.rst_mr_ns | ss_cold | none: RST to MR's gate past threshold has no budget of its own; reported | 0.2787 (sample 23) | 0.2652 | 0.00852 | 0.2908 | no bound |
| breakdown.rst_mr_ns | ss_hot | none: RST to MR's gate past threshold has no budget of its own; reported | 0.2732 (sample 23) | 0.2616 | 0.00753 | 0.2842 | no bound |
| breakdown.margin_ns | ss_cold | limit: >= 0.2 ns (row quench_margin, review R1) | 1.753 (sample 7) | 1.795 | 0.0275 | 1.713 | all 30 within |
| breakdown.margin_ns | ss_hot | limit: >= 0.2 ns (row quench_margin, review R1) | 1.818 (sample 7) | 1.85 | 0.0204 | 1.789 | all 30 within |
| sense.vtp | tt | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |
| sense.vtp | ss_hot | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |
| sense.vtp | ss_cold | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |
| sense.vtp | ff_hot | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |
| sense.vtp | ff_cold | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |
| sense.vtm | tt | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |
| sense.vtm | ss_hot | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |
| sense.vtm | ss_cold | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |
| sense.vtm | ff_hot | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |
| sense.vtm | ff_cold | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | **30 of 30 samples missing** | | | | |

## Runs

| sim | exit status |
|---|---|
| breakdown | 0 |
| sense | 1 |

## Verdict

Missing figures (samples that failed):
- sense.vtp at tt sample 1: vtp not printed
- sense.vtp at tt sample 2: vtp not printed
- sense.vtp at tt sample 3: vtp not printed
- sense.vtp at tt sample 4: vtp not printed
- sense.vtp at tt sample 5: vtp not printed
- sense.vtp at tt sample 6: vtp not printed
- sense.vtp at tt sample 7: vtp not printed
- sense.vtp at tt sample 8: vtp not printed
- sense.vtp at tt sample 9: vtp not printed
- sense.vtp at tt sample 10: vtp not printed
- sense.vtp at tt sample 11: vtp not printed
- sense.vtp at tt sample 12: vtp not printed
- sense.vtp at tt sample 13: vtp not printed
- sense.vtp at tt sample 14: vtp not printed
- sense.vtp at tt sample 15: vtp not printed
- sense.vtp at tt sample 16: vtp not printed
- sense.vtp at tt sample 17: vtp not printed
- sense.vtp at tt sample 18: vtp not printed
- sense.vtp at tt sample 19: vtp not printed
- sense.vtp at tt sample 20: vtp not printed
- sense.vtp at tt sample 21: vtp not printed
- sense.vtp at tt sample 22: vtp not printed
- sense.vtp at tt sample 23: vtp not printed
- sense.vtp at tt sample 24: vtp not printed
- sense.vtp at tt sample 25: vtp not printed
- sense.vtp at tt sample 26: vtp not printed
- sense.vtp at tt sample 27: vtp not printed
- sense.vtp at tt sample 28: vtp not printed
- sense.vtp at tt sample 29: vtp not printed
- sense.vtp at tt sample 30: vtp not printed
- sense.vtp at ss_hot sample 1: vtp not printed
- sense.vtp at ss_hot sample 2: vtp not printed
- sense.vtp at ss_hot sample 3: vtp not printed
- sense.vtp at ss_hot sample 4: vtp not printed
- sense.vtp at ss_hot sample 5: vtp not printed
- sense.vtp at ss_hot sample 6: vtp not printed
- sense.vtp at ss_hot sample 7: vtp not printed
- sense.vtp at ss_hot sample 8: vtp not printed
- sense.vtp at ss_hot sample 9: vtp not printed
- sense.vtp at ss_hot sample 10: vtp not printed
- sense.vtp at ss_hot sample 11: vtp not printed
- sense.vtp at ss_hot sample 12: vtp not printed
- sense.vtp at ss_hot sample 13: vtp not printed
- sense.vtp at ss_hot sample 14: vtp not printed
- sense.vtp at ss_hot sample 15: vtp not printed
- sense.vtp at ss_hot sample 16: vtp not printed
- sense.vtp at ss_hot sample 17: vtp not printed
- sense.vtp at ss_hot sample 18: vtp not printed
- sense.vtp at ss_hot sample 19: vtp not printed
- sense.vtp at ss_hot sample 20: vtp not printed
- sense.vtp at ss_hot sample 21: vtp not printed
- sense.vtp at ss_hot sample 22: vtp not printed
- sense.vtp at ss_hot sample 23: vtp not printed
- sense.vtp at ss_hot sample 24: vtp not printed
- sense.vtp at ss_hot sample 25: vtp not printed
- sense.vtp at ss_hot sample 26: vtp not printed
- sense.vtp at ss_hot sample 27: vtp not printed
- sense.vtp at ss_hot sample 28: vtp not printed
- sense.vtp at ss_hot sample 29: vtp not printed
- sense.vtp at ss_hot sample 30: vtp not printed
- sense.vtp at ss_cold sample 1: vtp not printed
- sense.vtp at ss_cold sample 2: vtp not printed
- sense.vtp at ss_cold sample 3: vtp not printed
- sense.vtp at ss_cold sample 4: vtp not printed
- sense.vtp at ss_cold sample 5: vtp not printed
- sense.vtp at ss_cold sample 6: vtp not printed
- sense.vtp at ss_cold sample 7: vtp not printed
- sense.vtp at ss_cold sample 8: vtp not printed
- sense.vtp at ss_cold sample 9: vtp not printed
- sense.vtp at ss_cold sample 10: vtp not printed
- sense.vtp at ss_cold sample 11: vtp not printed
- sense.vtp at ss_cold sample 12: vtp not printed
- sense.vtp at ss_cold sample 13: vtp not printed
- sense.vtp at ss_cold sample 14: vtp not printed
- sense.vtp at ss_cold sample 15: vtp not printed
- sense.vtp at ss_cold sample 16: vtp not printed
- sense.vtp at ss_cold sample 17: vtp not printed
- sense.vtp at ss_cold sample 18: vtp not printed
- sense.vtp at ss_cold sample 19: vtp not printed
- sense.vtp at ss_cold sample 20: vtp not printed
- sense.vtp at ss_cold sample 21: vtp not printed
- sense.vtp at ss_cold sample 22: vtp not printed
- sense.vtp at ss_cold sample 23: vtp not printed
- sense.vtp at ss_cold sample 24: vtp not printed
- sense.vtp at ss_cold sample 25: vtp not printed
- sense.vtp at ss_cold sample 26: vtp not printed
- sense.vtp at ss_cold sample 27: vtp not printed
- sense.vtp at ss_cold sample 28: vtp not printed
- sense.vtp at ss_cold sample 29: vtp not printed
- sense.vtp at ss_cold sample 30: vtp not printed
- sense.vtp at ff_hot sample 1: vtp not printed
- sense.vtp at ff_hot sample 2: vtp not printed
- sense.vtp at ff_hot sample 3: vtp not printed
- sense.vtp at ff_hot sample 4: vtp not printed
- sense.vtp at ff_hot sample 5: vtp not printed
- sense.vtp at ff_hot sample 6: vtp not printed
- sense.vtp at ff_hot sample 7: vtp not printed
- sense.vtp at ff_hot sample 8: vtp not printed
- sense.vtp at ff_hot sample 9: vtp not printed
- sense.vtp at ff_hot sample 10: vtp not printed
- sense.vtp at ff_hot sample 11: vtp not printed
- sense.vtp at ff_hot sample 12: vtp not printed
- sense.vtp at ff_hot sample 13: vtp not printed
- sense.vtp at ff_hot sample 14: vtp not printed
- sense.vtp at ff_hot sample 15: vtp not printed
- sense.vtp at ff_hot sample 16: vtp not printed
- sense.vtp at ff_hot sample 17: vtp not printed
- sense.vtp at ff_hot sample 18: vtp not printed
- sense.vtp at ff_hot sample 19: vtp not printed
- sense.vtp at ff_hot sample 20: vtp not printed
- sense.vtp at ff_hot sample 21: vtp not printed
- sense.vtp at ff_hot sample 22: vtp not printed
- sense.vtp at ff_hot sample 23: vtp not printed
- sense.vtp at ff_hot sample 24: vtp not printed
- sense.vtp at ff_hot sample 25: vtp not printed
- sense.vtp at ff_hot sample 26: vtp not printed
- sense.vtp at ff_hot sample 27: vtp not printed
- sense.vtp at ff_hot sample 28: vtp not printed
- sense.vtp at ff_hot sample 29: vtp not printed
- sense.vtp at ff_hot sample 30: vtp not printed
- sense.vtp at ff_cold sample 1: vtp not printed
- sense.vtp at ff_cold sample 2: vtp not printed
- sense.vtp at ff_cold sample 3: vtp not printed
- sense.vtp at ff_cold sample 4: vtp not printed
- sense.vtp at ff_cold sample 5: vtp not printed
- sense.vtp at ff_cold sample 6: vtp not printed
- sense.vtp at ff_cold sample 7: vtp not printed
- sense.vtp at ff_cold sample 8: vtp not printed
- sense.vtp at ff_cold sample 9: vtp not printed
- sense.vtp at ff_cold sample 10: vtp not printed
- sense.vtp at ff_cold sample 11: vtp not printed
- sense.vtp at ff_cold sample 12: vtp not printed
- sense.vtp at ff_cold sample 13: vtp not printed
- sense.vtp at ff_cold sample 14: vtp not printed
- sense.vtp at ff_cold sample 15: vtp not printed
- sense.vtp at ff_cold sample 16: vtp not printed
- sense.vtp at ff_cold sample 17: vtp not printed
- sense.vtp at ff_cold sample 18: vtp not printed
- sense.vtp at ff_cold sample 19: vtp not printed
- sense.vtp at ff_cold sample 20: vtp not printed
- sense.vtp at ff_cold sample 21: vtp not printed
- sense.vtp at ff_cold sample 22: vtp not printed
- sense.vtp at ff_cold sample 23: vtp not printed
- sense.vtp at ff_cold sample 24: vtp not printed
- sense.vtp at ff_cold sample 25: vtp not printed
- sense.vtp at ff_cold sample 26: vtp not printed
- sense.vtp at ff_cold sample 27: vtp not printed
- sense.vtp at ff_cold sample 28: vtp not printed
- sense.vtp at ff_cold sample 29: vtp not printed
- sense.vtp at ff_cold sample 30: vtp not printed
- sense.vtm at tt sample 1: vtm not printed
- sense.vtm at tt sample 2: vtm not printed
- sense.vtm at tt sample 3: vtm not printed
- sense.vtm at tt sample 4: vtm not printed
- sense.vtm at tt sample 5: vtm not printed
- sense.vtm at tt sample 6: vtm not printed
- sense.vtm at tt sample 7: vtm not printed
- sense.vtm at tt sample 8: vtm not printed
- sense.vtm at tt sample 9: vtm not printed
- sense.vtm at tt sample 10: vtm not printed
- sense.vtm at tt sample 11: vtm not printed
- sense.vtm at tt sample 12: vtm not printed
- sense.vtm at tt sample 13: vtm not printed
- sense.vtm at tt sample 14: vtm not printed
- sense.vtm at tt sample 15: vtm not printed
- sense.vtm at tt sample 16: vtm not printed
- sense.vtm at tt sample 17: vtm not printed
- sense.vtm at tt sample 18: vtm not printed
- sense.vtm at tt sample 19: vtm not printed
- sense.vtm at tt sample 20: vtm not printed
- sense.vtm at tt sample 21: vtm not printed
- sense.vtm at tt sample 22: vtm not printed
- sense.vtm at tt sample 23: vtm not printed
- sense.vtm at tt sample 24: vtm not printed
- sense.vtm at tt sample 25: vtm not printed
- sense.vtm at tt sample 26: vtm not printed
- sense.vtm at tt sample 27: vtm not printed
- sense.vtm at tt sample 28: vtm not printed
- sense.vtm at tt sample 29: vtm not printed
- sense.vtm at tt sample 30: vtm not printed
- sense.vtm at ss_hot sample 1: vtm not printed
- sense.vtm at ss_hot sample 2: vtm not printed
- sense.vtm at ss_hot sample 3: vtm not printed
- sense.vtm at ss_hot sample 4: vtm not printed
- sense.vtm at ss_hot sample 5: vtm not printed
- sense.vtm at ss_hot sample 6: vtm not printed
- sense.vtm at ss_hot sample 7: vtm not printed
- sense.vtm at ss_hot sample 8: vtm not printed
- sense.vtm at ss_hot sample 9: vtm not printed
- sense.vtm at ss_hot sample 10: vtm not printed
- sense.vtm at ss_hot sample 11: vtm not printed
- sense.vtm at ss_hot sample 12: vtm not printed
- sense.vtm at ss_hot sample 13: vtm not printed
- sense.vtm at ss_hot sample 14: vtm not printed
- sense.vtm at ss_hot sample 15: vtm not printed
- sense.vtm at ss_hot sample 16: vtm not printed
- sense.vtm at ss_hot sample 17: vtm not printed
- sense.vtm at ss_hot sample 18: vtm not printed
- sense.vtm at ss_hot sample 19: vtm not printed
- sense.vtm at ss_hot sample 20: vtm not printed
- sense.vtm at ss_hot sample 21: vtm not printed
- sense.vtm at ss_hot sample 22: vtm not printed
- sense.vtm at ss_hot sample 23: vtm not printed
- sense.vtm at ss_hot sample 24: vtm not printed
- sense.vtm at ss_hot sample 25: vtm not printed
- sense.vtm at ss_hot sample 26: vtm not printed
- sense.vtm at ss_hot sample 27: vtm not printed
- sense.vtm at ss_hot sample 28: vtm not printed
- sense.vtm at ss_hot sample 29: vtm not printed
- sense.vtm at ss_hot sample 30: vtm not printed
- sense.vtm at ss_cold sample 1: vtm not printed
- sense.vtm at ss_cold sample 2: vtm not printed
- sense.vtm at ss_cold sample 3: vtm not printed
- sense.vtm at ss_cold sample 4: vtm not printed
- sense.vtm at ss_cold sample 5: vtm not printed
- sense.vtm at ss_cold sample 6: vtm not printed
- sense.vtm at ss_cold sample 7: vtm not printed
- sense.vtm at ss_cold sample 8: vtm not printed
- sense.vtm at ss_cold sample 9: vtm not printed
- sense.vtm at ss_cold sample 10: vtm not printed
- sense.vtm at ss_cold sample 11: vtm not printed
- sense.vtm at ss_cold sample 12: vtm not printed
- sense.vtm at ss_cold sample 13: vtm not printed
- sense.vtm at ss_cold sample 14: vtm not printed
- sense.vtm at ss_cold sample 15: vtm not printed
- sense.vtm at ss_cold sample 16: vtm not printed
- sense.vtm at ss_cold sample 17: vtm not printed
- sense.vtm at ss_cold sample 18: vtm not printed
- sense.vtm at ss_cold sample 19: vtm not printed
- sense.vtm at ss_cold sample 20: vtm not printed
- sense.vtm at ss_cold sample 21: vtm not printed
- sense.vtm at ss_cold sample 22: vtm not printed
- sense.vtm at ss_cold sample 23: vtm not printed
- sense.vtm at ss_cold sample 24: vtm not printed
- sense.vtm at ss_cold sample 25: vtm not printed
- sense.vtm at ss_cold sample 26: vtm not printed
- sense.vtm at ss_cold sample 27: vtm not printed
- sense.vtm at ss_cold sample 28: vtm not printed
- sense.vtm at ss_cold sample 29: vtm not printed
- sense.vtm at ss_cold sample 30: vtm not printed
- sense.vtm at ff_hot sample 1: vtm not printed
- sense.vtm at ff_hot sample 2: vtm not printed
- sense.vtm at ff_hot sample 3: vtm not printed
- sense.vtm at ff_hot sample 4: vtm not printed
- sense.vtm at ff_hot sample 5: vtm not printed
- sense.vtm at ff_hot sample 6: vtm not printed
- sense.vtm at ff_hot sample 7: vtm not printed
- sense.vtm at ff_hot sample 8: vtm not printed
- sense.vtm at ff_hot sample 9: vtm not printed
- sense.vtm at ff_hot sample 10: vtm not printed
- sense.vtm at ff_hot sample 11: vtm not printed
- sense.vtm at ff_hot sample 12: vtm not printed
- sense.vtm at ff_hot sample 13: vtm not printed
- sense.vtm at ff_hot sample 14: vtm not printed
- sense.vtm at ff_hot sample 15: vtm not printed
- sense.vtm at ff_hot sample 16: vtm not printed
- sense.vtm at ff_hot sample 17: vtm not printed
- sense.vtm at ff_hot sample 18: vtm not printed
- sense.vtm at ff_hot sample 19: vtm not printed
- sense.vtm at ff_hot sample 20: vtm not printed
- sense.vtm at ff_hot sample 21: vtm not printed
- sense.vtm at ff_hot sample 22: vtm not printed
- sense.vtm at ff_hot sample 23: vtm not printed
- sense.vtm at ff_hot sample 24: vtm not printed
- sense.vtm at ff_hot sample 25: vtm not printed
- sense.vtm at ff_hot sample 26: vtm not printed
- sense.vtm at ff_hot sample 27: vtm not printed
- sense.vtm at ff_hot sample 28: vtm not printed
- sense.vtm at ff_hot sample 29: vtm not printed
- sense.vtm at ff_hot sample 30: vtm not printed
- sense.vtm at ff_cold sample 1: vtm not printed
- sense.vtm at ff_cold sample 2: vtm not printed
- sense.vtm at ff_cold sample 3: vtm not printed
- sense.vtm at ff_cold sample 4: vtm not printed
- sense.vtm at ff_cold sample 5: vtm not printed
- sense.vtm at ff_cold sample 6: vtm not printed
- sense.vtm at ff_cold sample 7: vtm not printed
- sense.vtm at ff_cold sample 8: vtm not printed
- sense.vtm at ff_cold sample 9: vtm not printed
- sense.vtm at ff_cold sample 10: vtm not printed
- sense.vtm at ff_cold sample 11: vtm not printed
- sense.vtm at ff_cold sample 12: vtm not printed
- sense.vtm at ff_cold sample 13: vtm not printed
- sense.vtm at ff_cold sample 14: vtm not printed
- sense.vtm at ff_cold sample 15: vtm not printed
- sense.vtm at ff_cold sample 16: vtm not printed
- sense.vtm at ff_cold sample 17: vtm not printed
- sense.vtm at ff_cold sample 18: vtm not printed
- sense.vtm at ff_cold sample 19: vtm not printed
- sense.vtm at ff_cold sample 20: vtm not printed
- sense.vtm at ff_cold sample 21: vtm not printed
- sense.vtm at ff_cold sample 22: vtm not printed
- sense.vtm at ff_cold sample 23: vtm not printed
- sense.vtm at ff_cold sample 24: vtm not printed
- sense.vtm at ff_cold sample 25: vtm not printed
- sense.vtm at ff_cold sample 26: vtm not printed
- sense.vtm at ff_cold sample 27: vtm not printed
- sense.vtm at ff_cold sample 28: vtm not printed
- sense.vtm at ff_cold sample 29: vtm not printed
- sense.vtm at ff_cold sample 30: vtm not printed

No sample that was measured is past its limit or budget.
