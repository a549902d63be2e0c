# Crossings, run once (front end, hold-off and bias extracted)

Run `make crossings` of 2026-12-24 22:57 UTC: `signoff sim benches/crossings.toml BENCH --corner NAME -j 1`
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
| x_ss_cold_rlow | 0 met | 3.273 met | 1458 met | 0 met | 1.542 met | 0.9696 met | 0.9196 met |
| x_ff_cold_lowv | 0 met | 2.441 met | 537.9 met | 0 met | 0.8951 met | 0.9305 met | 0.9276 met |
| x_ff_hot_lowv | 0 met | 2.634 met | 39.93 met | 0 met | 1.028 met | 0.9435 met | 0.9293 met |
| x_tt_rhigh | 0 met | 2.652 met | 184.6 met | 0 met | 1.132 met | 0.9545 met | 0.936 met |
| x_tt_rlow | 0 met | 2.471 met | 173.7 met | 0 met | 0.9555 met | 0.9552 met | 0.9382 met |
| x_ss_cold_hivdd | 0 met | 2.566 met | 1782 met | 0 met | 1.129 met | 0.9748 met | 0.9386 met |

## The same corners with VDDH 5.5 V

signoff runs the project's rows function_cross_ls and dead_time_cross_ls
(VDDH raised to 5.5 V) at whatever corner `--corner` names, so the same sims
also give these figures.

| corner | function errors | dead time min_ns |
|---|---|---|
| limit | function: 0 | dead_time_min: <= 4.0 ns |
| x_ss_cold_rlow | 0 met | 3.273 met |
| x_ff_cold_lowv | 0 met | 2.443 met |
| x_ff_hot_lowv | 0 met | 2.633 met |
| x_tt_rhigh | 0 met | 2.651 met |
| x_tt_rlow | 0 met | 2.47 met |
| x_ss_cold_hivdd | 0 met | 2.564 met |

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
| x_ss_cold_rlow | deadtime | 0 |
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

Every figure meets its row at every crossing.
