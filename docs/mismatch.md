# Mismatch, run once (front end, hold-off and bias extracted)

Run `make mismatch` of 2026-12-25 04:39 UTC, outside CI (-j is how many ngspice, one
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
| sense.vtp | tt | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.8636 (sample 15) | 0.844 | 0.00674 | 0.8642 | all 30 within |
| sense.vtp | ss_hot | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.8596 (sample 15) | 0.8411 | 0.00653 | 0.8607 | all 30 within |
| sense.vtp | ss_cold | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.9217 (sample 15) | 0.9009 | 0.00709 | 0.9221 | **18 of 30 past it** |
| sense.vtp | ff_hot | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.7684 (sample 16) | 0.7809 | 0.00626 | 0.7622 | all 30 within |
| sense.vtp | ff_cold | target: VT+ 0.7-0.9 V at every corner (cells/yamaq_sense.spice) | 0.861 (sample 15) | 0.84 | 0.00711 | 0.8613 | all 30 within |
| sense.vtm | tt | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.5767 (sample 30) | 0.5898 | 0.00601 | 0.5718 | all 30 within |
| sense.vtm | ss_hot | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.4938 (sample 30) | 0.5084 | 0.00662 | 0.4885 | all 30 within |
| sense.vtm | ss_cold | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.4786 (sample 30) | 0.4958 | 0.00922 | 0.4682 | all 30 within |
| sense.vtm | ff_hot | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.5775 (sample 30) | 0.589 | 0.00556 | 0.5724 | all 30 within |
| sense.vtm | ff_cold | target: VT- >= 0.35 V at every corner (cells/yamaq_sense.spice) | 0.6392 (sample 30) | 0.6507 | 0.00591 | 0.6329 | all 30 within |

## Runs

| sim | exit status |
|---|---|
| breakdown | 0 |
| sense | 0 |

## Verdict

Samples past their limit or budget:
- sense.vtp at ss_cold: samples 4, 5, 7, 8, 12, 14, 15, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28 (worst 0.9217, sample 15)
