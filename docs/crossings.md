# Crossings, run once (front end, hold-off and bias extracted)

Run `make crossings` of 2026-12-24 18:29 UTC: `signoff sim benches/crossings.toml BENCH --corner NAME -j 1`
for the benches function, deadtime and avalanche at each crossing corner, one sim
at a time, outside CI; this page was written by `benches/crossings_table.py` from
the benches' own logs. The front end, the hold-off and the bias are simulated
**extracted** from their layouts (C only, as signoff/yamaq.toml lists them), the
divider as its routed netlist.
Each cell is the figure and its verdict against the
specification's row named in its column; MISSED is a crossing that fails its row,
and a missing figure is a run that failed.

| corner | function errors | dead time min_ns | longest max_ns | nonmonotonic | quench_margin_ns | charge_pc | charge_isolated_pc |
|---|---|---|---|---|---|---|---|
| limit | function: 0 | dead_time_min: <= 4.0 ns | longest_setting: >= 20 ns | monotonic: 0 | quench_margin: >= 0.2 ns | charge: <= 1.125 pC | charge: <= 1.125 pC (the isolated avalanche alone) |
| x_ss_cold_rlow | 0 met | **4.07 MISSED** | 2093 met | 0 met | 2.304 met | 0.9624 met | 0.9198 met |
| x_ff_cold_lowv | 0 met | 3.03 met | 738.9 met | 0 met | 1.459 met | 0.9316 met | 0.9283 met |
| x_ff_hot_lowv | 0 met | 2.974 met | 49.98 met | 0 met | 1.351 met | 0.9363 met | 0.9294 met |
| x_tt_rhigh | 0 met | 3.117 met | 241.5 met | 0 met | 1.584 met | 0.9537 met | 0.936 met |
| x_tt_rlow | 0 met | 2.883 met | 227.4 met | 0 met | 1.358 met | 0.9479 met | 0.9378 met |
| x_ss_cold_hivdd | 0 met | 3.069 met | 2392 met | 0 met | 1.615 met | 0.9673 met | 0.9412 met |

## The same corners with VDDH 5.5 V

signoff runs the project's rows function_cross_ls and dead_time_cross_ls
(VDDH raised to 5.5 V) at whatever corner `--corner` names, so the same sims
also give these figures.

| corner | function errors | dead time min_ns |
|---|---|---|
| limit | function: 0 | dead_time_min: <= 4.0 ns |
| x_ss_cold_rlow | 0 met | **4.07 MISSED** |
| x_ff_cold_lowv | 0 met | 3.027 met |
| x_ff_hot_lowv | 0 met | 2.973 met |
| x_tt_rhigh | 0 met | 3.117 met |
| x_tt_rlow | 0 met | 2.882 met |
| x_ss_cold_hivdd | 0 met | 3.07 met |

## Corners

| corner | process, supplies, temperature, res and cap |
|---|---|
| x_ss_cold_rlow | ss, VDD 1.62 V, VDDH 4.5 V, -40 C, res low, cap low |
| x_ff_cold_lowv | ff, VDD 1.62 V, VDDH 4.5 V, -40 C, res low, cap low |
| x_ff_hot_lowv | ff, VDD 1.62 V, VDDH 4.5 V, 105 C, res low, cap low |
| x_tt_rhigh | tt, VDD 1.8 V, VDDH 5.0 V, 27 C, res high, cap high |
| x_tt_rlow | tt, VDD 1.8 V, VDDH 5.0 V, 27 C, res low, cap low |
| x_ss_cold_hivdd | ss, VDD 1.98 V, VDDH 4.5 V, -40 C, res high, cap high |

## Runs

Each sim's exit status, as `make crossings` recorded it: signoff sim exits
1 when a row that it judges at that corner is missed (the stretch row
excepted) or a run fails.

| corner | bench | exit status |
|---|---|---|
| x_ss_cold_rlow | function | 0 |
| x_ss_cold_rlow | deadtime | 1 |
| x_ss_cold_rlow | avalanche | 0 |
| x_ff_cold_lowv | function | 0 |
| x_ff_cold_lowv | deadtime | 0 |
| x_ff_cold_lowv | avalanche | 0 |
| x_ff_hot_lowv | function | 0 |
| x_ff_hot_lowv | deadtime | 0 |
| x_ff_hot_lowv | avalanche | 0 |
| x_tt_rhigh | function | 0 |
| x_tt_rhigh | deadtime | 0 |
| x_tt_rhigh | avalanche | 0 |
| x_tt_rlow | function | 0 |
| x_tt_rlow | deadtime | 0 |
| x_tt_rlow | avalanche | 0 |
| x_ss_cold_hivdd | function | 0 |
| x_ss_cold_hivdd | deadtime | 0 |
| x_ss_cold_hivdd | avalanche | 0 |

## Verdict

Crossings that miss their row:
- x_ss_cold_rlow deadtime.min_ns = 4.07
- x_ss_cold_rlow VDDH 5.5 V deadtime.min_ns = 4.07
