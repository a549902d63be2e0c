# YAMAQ review table

The faults found in the plan's design review (R1 to R8) and in the second
review (cases 1 to 5), each with the bench, row or test that shows it fixed,
or "pending" with its reason. Rows and figures are those of
`signoff run signoff/yamaq.toml` (schematic netlists); where a row holds only
at some corners, the others stand in `signoff/pending`.

## First review

| id | fault | fixed by | shown by |
|---|---|---|---|
| R1 | MR on before the avalanche latch clears: anode pinned, lock-up | fixed unstarved floor ahead of the starved ramp (yamaq_holdoff) | deadtime prints quench_margin_ns; project row quench_margin (>= 0.2 ns, every corner), met: least 1.30 ns at ff_cold; the function bench counts a latch held over 5 ns as a lock-up |
| R2 | re-arm race: photon while MR is still on | RST is a latch with a width independent of SENSE; ARMED = not RST and MRG_LOW; delay cleared during RST | function bench: photons 0 to 1.5 ns after re-arm in 0.1 ns steps (re-arm-relative source, benches/rearm.inc) and 100 Mcps at VREF10, with EVT low under 0.6 ns counted as an error; the model's Poisson list: pending (model not built) |
| R3 | longest setting too short at ff_hot and the ff 105 C 1.62 V crossing | VREF_MIN chosen low; ramp cap sized for 24 ns at 0.5 uA | longest_setting at every corner, met: least 55 ns at ff_hot (after the steering fix, docs/failures.md 20); the ff 105 C 1.62 V / 4.5 V crossing, run once outside CI (docs/crossings.md, x_ff_hot_lowv): longest setting 45.0 ns, met |
| R4 | bias mirrors: headroom, spread, wake-up slew | VREF drives the degenerated starving NMOS (W*L = 30 um^2) directly | spread (30 samples, met: 1.36 % at VREF10 = 0.725 V), monotonic (met at every corner) and wakeup rows; the wakeup run also showed the VREF pin kicked by the starving device's gate charge through its 10 kOhm source, fixed by steering its current (docs/failures.md 19, 20) |
| R5 | SENSE overstress during long hold-offs | VCAS replica at low density with its reference below VDD, VCAS MIM, and a ~0.25 uA trickle sink MT (docs/failures.md 3-6) | the function bench counts SENSE above VDD + 0.1 V as an error, at VREF_MIN and every corner |
| R6 | PD release adds a count; floating SENSE in PD | SENSE pinned to VDD in PD, HOLD = 1, divider enabled at the first EVT fall after release, P5/MR break-before-make | function bench enters PD from activity, holds 1 us, releases and counts; powerdown row pd_current at 105 C; break-before-make was shown by the first cut's yamaq_reset block bench (since removed) and is pending the whole-channel breakdown bench |
| R7 | count rebuilt two ways | one definition (every OUT transition), self-correcting ring | tests/test_measure.py (200 events give 66 + 2, 7 give 2 + 1); burst rebuilds the count; model tests pending (model not built) |
| R8 | sense headroom at ss_cold | VCAS replica mandatory; VT+ 0.76-0.89 V, VT- 0.52-0.65 V over the five corners (benches/blocks/yamaq_sense_tb.sp, schematic) | function and deadtime at ss_cold |

## Second review

A second reading of the plan found five cases that held against it. Each row
says why the case matters, what the first cut does about it, and what shows
it.

| case | fault | status | shown by |
|---|---|---|---|
| 1 | level shifters never checked at 1.62 V / 5.5 V, ss, -40 C: the plan moved VDD and VDDH together, so the shifters were never run at 1.62 V with VDDH at 5.5 V, where the input NMOS has least overdrive against the most strongly driven cross-coupled PMOS | rows added; the reset block sized at that crossing | project rows function_cross_ls and dead_time_cross_ls (ss_cold with VDDH 5.5 V): function_cross_ls is met, dead_time_cross_ls is pending with ss_cold. The first cut's yamaq_reset block bench (schematic, since removed) gave RST to MR on 0.60 ns at that crossing (budget 0.8) and 0.375 ns at 1.98 V / 4.5 V; the whole channel at 1.98 V / 4.5 V, ss, -40 C was run once outside CI (docs/crossings.md, x_ss_cold_hivdd): function errors 0, dead time 2.33 ns |
| 2 | RST could end before MR turns on: a fixed-width RST that starts at DLY can end before the slow shifter turns MR on, re-arming with the anode still high | fixed | RST holds until MRG_LOW has fallen (MR conducting), then clears on SCH low or a fixed width from MRG_LOW's fall; ARMED returns only on MRG_LOW's next rise (yamaq_holdoff); function bench re-arm sweep |
| 3 | hold-off ramp node floats in power-down: with RST forced low and the starving leg open, nothing set the ramp capacitor | fixed | floor and ramp held cleared while PD = 1 (yamaq_holdoff); powerdown bench runs PD with the ramp node started at 0, 0.9 and 1.8 V and takes the largest current |
| 4 | entering PD adds an OUT edge that the host counts: PD resets the divider, which can move OUT, and counting every OUT transition "since release" counts that edge | fixed in the definition | E counts OUT transitions from PD release until PD next rises, and the host reads OUT and RES before raising PD; benches/measure.py reads the count just before PD rises; tests/test_measure.py test_count_is_read_before_pd_rises |
| 5 | an avalanche during reset exceeds the charge limit: a photon just after the anode crosses 0.3 V, while MR is still on, lets the SPAD conduct into MR | still open, listed | the avalanche bench sweeps a second photon 0 to 0.5 ns after re-arm and reports the largest charge: 2.67 pC at tt, 4.08 pC at ss_hot against 1.125 pC (row charge pending) |
