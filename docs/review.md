# YAMAQ review table

The faults found in the plan's design review (R1 to R8) and in the second
review (cases 1 to 5), each with the bench, row or test that shows it fixed,
or "pending" with its reason. Rows and figures are those of
`signoff run signoff/yamaq.toml` in the CI run that README's results name
(front end extracted, other blocks schematic) unless another run is named;
where a row holds only at some corners, the others stand in `signoff/pending`.

## First review

| id | fault | fixed by | shown by |
|---|---|---|---|
| R1 | MR on before the avalanche latch clears: anode pinned, lock-up | fixed unstarved floor ahead of the starved ramp (yamaq_holdoff) | deadtime prints quench_margin_ns; project row quench_margin (>= 0.2 ns, every corner), met: least 0.45 ns at ff_cold (CI run on 93236d9, front end extracted); the function bench counts a latch held over 5 ns as a lock-up |
| R2 | re-arm race: photon while MR is still on | RST is a latch with a width independent of SENSE; ARMED = not RST and MRG_LOW; delay cleared during RST | function bench: photons 0 to 1.5 ns after re-arm in 0.1 ns steps (re-arm-relative source, benches/rearm.inc) and 100 Mcps at VREF10, with EVT low under 0.6 ns counted as an error; the model bench (model/agreement.py, row model_agreement at every corner) runs the channel on the 100 Mcps Poisson list at VREF10 and compares its count with the model's on the same list |
| R3 | longest setting too short at ff_hot and the ff 105 C 1.62 V crossing | VREF_MIN chosen low; ramp cap sized for 24 ns at 0.5 uA | longest_setting at every corner, met: least 55 ns at ff_hot (after the steering fix, docs/failures.md 20); the ff 105 C 1.62 V / 4.5 V crossing, run once outside CI (docs/crossings.md, x_ff_hot_lowv, front end extracted): longest setting 45.2 ns, met |
| R4 | bias mirrors: headroom, spread, wake-up slew | VREF drives the degenerated starving NMOS (W*L = 30 um^2) directly | spread (30 samples, met: 0.94 % at VREF10 = 0.71 V, mean 10.38 ns; CI run on 93236d9, front end extracted), monotonic (met at every corner) and wakeup rows; the wakeup run also showed the VREF pin kicked by the starving device's gate charge through its 10 kOhm source, fixed by steering its current (docs/failures.md 19, 20) |
| R5 | SENSE overstress during long hold-offs | VCAS replica at low density with its reference below VDD and a VCAS MIM; since the first cut's review, SENSE is pinned to VDD by a PMOS while the anode is up and not being reset, which replaced the first cut's ~0.25 uA trickle sink MT (docs/failures.md 3-6, 48-49) | the function bench counts SENSE above VDD + 0.1 V as an error, at VREF_MIN and every corner |
| R6 | PD release adds a count; floating SENSE in PD | SENSE pinned to VDD in PD, HOLD = 1, divider enabled at the first EVT fall after release, P5/MR break-before-make | function bench enters PD from activity, holds 1 us, releases and counts; powerdown row pd_current at 105 C; break-before-make: project row break_before_make, the overstress bench (every corner) enters power-down the moment MR's gate rises for a reset and releases it three times, and prints the highest level of the lesser of MR's Vgs and P5's Vsg (bbm_v): 0.050-0.067 V over the five corners (`signoff sim signoff/yamaq.toml overstress`, 2026-12-24, front end extracted) against 0.5 V |
| R7 | count rebuilt two ways | one definition (every OUT transition), self-correcting ring | tests/test_measure.py (200 events give 66 + 2, 7 give 2 + 1); burst rebuilds the count; tests/test_model.py checks N = 3 E + r on every ring state; the divider's Icarus bench (tb/, row divider_bench) checks it after every event of 100 windows |
| R8 | sense headroom at ss_cold | VCAS replica mandatory; VT+ 0.76-0.89 V, VT- 0.52-0.65 V over the five corners (benches/blocks/yamaq_sense_tb.sp, schematic) | function and deadtime at ss_cold |

## Second review

A second reading of the plan found five cases that held against it. Each row
says why the case matters, what the first cut does about it, and what shows
it.

| case | fault | status | shown by |
|---|---|---|---|
| 1 | level shifters never checked at 1.62 V / 5.5 V, ss, -40 C: the plan moved VDD and VDDH together, so the shifters were never run at 1.62 V with VDDH at 5.5 V, where the input NMOS has least overdrive against the most strongly driven cross-coupled PMOS | rows added; the reset block sized at that crossing | project rows function_cross_ls and dead_time_cross_ls (ss_cold with VDDH 5.5 V): function_cross_ls is met, dead_time_cross_ls is pending with ss_cold. The first cut's yamaq_reset block bench (schematic, since removed) gave RST to MR on 0.60 ns at that crossing (budget 0.8) and 0.375 ns at 1.98 V / 4.5 V; the whole channel at 1.98 V / 4.5 V, ss, -40 C was run once outside CI (docs/crossings.md, x_ss_cold_hivdd): function errors 0, dead time 2.33 ns |
| 2 | RST could end before MR turns on: a fixed-width RST that starts at DLY can end before the slow shifter turns MR on, re-arming with the anode still high | fixed | RST holds until MRG_LOW has fallen (MR conducting), then clears on SCH low, or on a timer that runs only once MR has let go (X1 below); ARMED returns only on MRG_LOW's next rise (yamaq_holdoff); function bench re-arm sweep |
| 3 | hold-off ramp node floats in power-down: with RST forced low and the starving leg open, nothing set the ramp capacitor | fixed | floor and ramp held cleared while PD = 1 (yamaq_holdoff); powerdown bench runs PD with the ramp node started at 0, 0.9 and 1.8 V and takes the largest current |
| 4 | entering PD adds an OUT edge that the host counts: PD resets the divider, which can move OUT, and counting every OUT transition "since release" counts that edge | fixed in the definition | E counts OUT transitions from PD release until PD next rises, and the host reads OUT and RES before raising PD; benches/measure.py reads the count just before PD rises; tests/test_measure.py test_count_is_read_before_pd_rises |
| 5 | an avalanche during reset exceeds the charge limit: a photon just after the anode crosses 0.3 V, while MR is still on, lets the SPAD conduct into MR | fixed (C2 below) | the avalanche bench sweeps a second photon 0 to 0.5 ns after re-arm in 0.05 ns steps and reports the largest charge (row charge, every corner); the first cut gave 2.67 pC at tt and 4.08 pC at ss_hot against 1.125 pC |

## Review of the first cut

One reader of the landed channel and a timing breakdown of one avalanche
found ten faults (C1 to C10). Figures below are from `signoff run
signoff/yamaq.toml` of the CI run named in README's results (the front end
extracted, C only; the other blocks schematic) unless another run is named.

| id | fault | fix | shown by |
|---|---|---|---|
| C1 | dead time at VREF_MAX 4.44 ns at ss_cold: floor and starved ramp in series, 3.3 ns of idle hold-off; quench margin 1.30 ns where 0.2 is asked | the ramp runs beside the floor (DLY when both are over, yamaq_holdoff); MR's gate is driven straight from 1.8 V, so RST to MR on is two 1.8 V gates (yamaq_reset); docs/failures.md 34 | rows dead_time_min and quench_margin at every corner; the breakdown bench prints each step (onset_sch_ns ... off_ns) at every corner |
| C2 | charge 2.07-4.08 pC: MR on 0.72-0.99 ns after re-arm, so a photon there avalanches through MR | MR (g5v0d10v5, 40 um, 1.8 V gate) lets go two 1.8 V gates after SENSE, which follows the anode down, trips near 1 V; a latch K keeps it off for the rest of the reset; MC 8 um so that SENSE follows fast (docs/failures.md 35-37, 47, 52) | row charge at every corner, the avalanche bench's second photon 0 to 0.5 ns after re-arm in 0.05 ns steps; project row reset_off (MR's gate below 0.5 V at most 0.15 ns after re-arm, breakdown bench) |
| C3 | burst printed errors = 0 with 54 of 200 photons lost at ss | the burst census counts every listed photon that starts no avalanche; the burst starts at 250 ns, after wake-up (docs/failures.md 33) | row burst at every corner; tests/test_measure.py (one photon with no onset gives exactly 1) |
| C4 | MR's and P5's gates past 5.5 V at the 5.5 V corners | MR's gate now swings 0..VDD; the bias cell's PD shifter got cross-coupled keepers and slowed input edges (docs/failures.md 53); the reset's LS_PD is unchanged | overstress bench, project rows overstress_hv_* at ff_hot and ff_cold; what is left stands in signoff/pending |
| C5 | SENSE over 1.98 V for ~20 ns after a PD release | SENSE pinned to VDD by a PMOS in power-down and, without a break, through the arming hold-off (yamaq_quench, docs/failures.md 48-49) | overstress bench, rows overstress_lv_* at ff_hot and ff_cold |
| C6 | a node at 11 V in simulation between MTC and MT | found: ngspice's quasi-static charge partition of the 16 um MT onto a 1 fF node (six 2 um segments brought it to 1.9 V; the models' trnqsmod=1 did not); MT and MTC are gone with the SENSE pin; NC in yamaq_bias held in power-down (docs/failures.md 30, 49, 53) | overstress bench, row overstress_stack_node (the highest node between stacked devices, saved by name) |
| C7 | block benches missed their own windows | the reset and hold-off block benches are deleted; one whole-channel breakdown bench prints each step at every corner; only the Schmitt's DC bench stays (benches/blocks/) | breakdown bench in CI; row reset_off the only project row on a step |
| C8 | a failed meas kept its old value | every measured vector of every deck is set to an impossible value before its meas and tested after (docs/failures.md 32) | a copy of deadtime.sp with one point's photon removed printed no min_ns or max_ns (the run of docs/failures.md 32) |
| C9 | doc/ and docs/ held the same record | doc/design_review.rst merged into this file and deleted | the tree |
| C10 | make sim and make test needed CI's venv | the Makefile makes and uses build/venv itself; .ci/run calls make test | `make sim` on a clean clone with an empty HOME (README, Commands); `.ci/run` on a clean clone |

## Found at the crossings

| id | fault | fix | shown by |
|---|---|---|---|
| X1 | at ff, 105 C, VDD 1.62 V, VDDH 5.5 V the function run counted an event with no avalanche after a PD release (docs/failures.md 58): the reset latch's timer, started at RST's rise, ended the arming reset (anode from VDDH) while MR was still pulling the anode down; when MR let go, SCH was still high and EVT rose | the timer runs only while RST is high and MR is off (yamaq_holdoff gets MR's gate, MRG, from the front end), so it ends a reset only when SCH stays high after MR let go (a photon at re-arm); RST now ends on SCH's fall in every reset | project row function_arm_cross (function at ff_hot with VDD 1.62 V, VDDH 5.5 V), met in the CI run on 93236d9; `make crossings` of 2026-12-24 07:12 UTC on the same commit: function errors 0 at every crossing, with VDDH 4.5 and 5.5 V (docs/crossings.md) |

## Review of the drawn front end's landing

A reading of the landing with the front end drawn found eight faults (D1 to
D8). Figures are from the CI run of 56bd176 that README's results name unless
another run is named.

| id | fault | fix | shown by |
|---|---|---|---|
| D1 | the model took no spread and no scipy; the agreement row could catch little beyond lost counts, because the bench SPAD re-arms where tau is measured | model/yamaq_model.py carries the dead time's spread over a population of channels (a normal law truncated at zero, scipy): the mean and sigma of the detected rate from 1 Mcps to 1 Gcps and the count variance (law of total variance); the model bench takes the spread at VREF10 from five fixed-seed mismatch samples of its own (tau_sigma_pct) and draws each event's dead time from it; a second list at 200 Mcps (lambda tau about 2) | tests/test_model.py (zero spread gives n/(1+n tau), a negative spread, a reversed tau, garbled input); model bench prints tau_sigma_pct at every corner (row model_agreement); `make model-rate2` once at tt: count_error_rate2_pct 1.515 (the channel 66, the model 67 of 193 photons; a run of 6bedfcf, all three analog blocks extracted); the datasheet's rate plot shows the population's band |
| D2 | no circuit fault moved the model's figure (fault_armed_from_ramp is a listed miss) | a second planted slip, tests/faults/mrg_low_wire_3p.patch: the macro's wire estimate on MRG_LOW entered as 3 pF for 3 fF, so ARMED returns about 10 ns late | fault fault_mrg_low_wire_3p in signoff/yamaq.toml, caught by model_agreement at every corner (count_error_pct 7.955 % at ff_cold to 62.22 % at ss_cold, all three analog blocks extracted; the faults check of the CI run of 56bd176) |
| D3 | no layout fault was caught (fault_anode_route_wide is a listed miss) | a second planted layout slip, tests/faults/anode_probe_pad.patch: a 50 x 50 um m3 probe pad drawn on the ANODE port in layout/fe.tcl, which LVS cannot see; anode_cap had 28.7-29.7 fF of margin | fault fault_anode_probe_pad in signoff/yamaq_fe.toml: fe.anode_cap_ff 71.35 fF at tt with the pad against 60 (30.77 without), extracted; caught in the faults check of the CI run of 56bd176 |
| D4 | CI took 80 minutes on 8 cores of a slower machine | see docs/failures.md 69: the avalanche bench in two transients with breakpoints only at each re-arm, deadtime runs that stop once the anode is back, spread to 280 ns, the model bench's Poisson list run beside its other decks, KLU in every run (ngspice's default trtol for the count benches was tried and dropped: the bench SPAD's latch chattered) | README names the CI run's time and its slowest benches: the clean-clone CI run of 56bd176 took 23 minutes on 8 cores (the channel's rows 10.6, the planted faults 9.7), within the 30-minute aim; every bench still fails on what it failed on before: the charges of the avalanche bench agree to 0.1 fC at tt and 0.6 fC at ss_cold, the deadtime bench under fault_reset_switch_tenth fails dead_time_min, caught in the faults check of that run |
| D5 | divider_out_budget stood in pending though the architecture now asks for OUT within one EVT period | removed from signoff/pending | flow/run.sh times OUT against one EVT period at both Liberty corners (rows divider_setup, divider_hold) |
| D6 | the hold-off and the bias were not drawn; their timing capacitors and resistors are small enough that drawn wire moves the floor, the ramp and the 10 ns setting | layout/holdoff.tcl (two stripes and a track channel, the kit's res_high_po with dummies, MIMs above the resistors' ends, sizes that count the drawn wire; docs/failures.md 75) and layout/bias.tcl (MST over RDEG, the VBQ diode in ML's orientation, the 5 V mirror and shifter in guard rings; docs/failures.md 70-72); each with its own configuration, signoff/yamaq_holdoff.toml (row floor) and signoff/yamaq_bias.toml (row istv_max); both listed with their layouts in signoff/yamaq.toml, their wire estimates gone; the drawn hold-off's slow end at VREF_MAX, ss (4.44 ns at ss_cold) repaired by a restore Schmitt with one low-Vt pull-up under a header, a NAND2 with the floor and a driver on DLY (docs/failures.md 76-78), and the burst's late re-arm by a 2 um MRG_LOW pull-up (79); VREF10 moved from 0.71 to 0.73 and then 0.70 V (benches/vref.inc) | SIGNOFF PASS of the three block configurations in the CI run; every channel row run with all three analog blocks extracted in that run, and every row met but the overstress rows (signoff/pending): dead_time_min 3.63 ns at ss_hot, its worst corner, burst 0 errors; `make crossings` and `make mismatch` rerun on 6bedfcf (docs/crossings.md, docs/mismatch.md); the wakeup bench's photon grid was a knife edge at the 20 ns setting and now fires 1 ns after each re-arm (docs/failures.md 72) |
| D7 | the hold-off's latch node N 0.2-0.3 V above VDD for over 0.1 ns at ff_cold in the re-arm race | attempt: XMNP4 and XMNP7 (N's keepers through RST) widened from 0.42 to 1.5 um; XMNP3 (gate on DLY) wider as well cost 50-100 ps of dead time more and was not kept | overstress bench at ff_cold (schematic hold-off): the hold-off's Vgs 2.2477 to 2.1837 V, Vgd 2.2813 to 2.2184 V, dead_time_min at ss_cold +47 ps; the rows stay open (signoff/pending): in the CI run of 56bd176 the 1.8 V peaks are 2.24 V (Vgs, Vgd; the restore Schmitt's gate RMP in the rebuilt hold-off) and 2.25 V (Vds, yamaq_sense) at ff_cold, and the kit's own flip-flops reach 2.19-2.40 V |
| D8 | the overstress rows' limits read as device ratings | the configuration, signoff/pending and the datasheet say the limits are the project's own, the supply maxima, since the kit declares a voltage rating only for its 20 V devices, and give the true excess | signoff/yamaq.toml (overstress comment and reasons), signoff/pending, docs/datasheet.md ("Not simulated") |

## Review of the drawn hold-off and bias

A reading of the landed design with nine short decks of its own on the
extracted netlists found five faults (E1 to E5). The project's benches for
them: `benches/rearm.sp`, `benches/saturation.sp`, `benches/inreset.sp`
(rows dead_time_rearm, rearm_evts, saturation_period, saturation_evts,
charge_in_reset, inreset_evts, mr_turnons in `signoff/yamaq.toml`, at the
five corners with the three analog blocks extracted). Figures are from the
CI run of b28b74a unless another run is named.

| id | fault | fix | shown by |
|---|---|---|---|
| E1 | a photon at re-arm kept RST high until the reset latch's timer ended (6.60 ns dead time at ss_hot, onsets every 6.14 ns under a photon every 0.2 ns: benches/rearm.sp and benches/saturation.sp on the tree of d2bfc6d) | the front end latches MR off (K) and passes it two stages late (KD) to the hold-off, which clears its latch N on it and arms EVT and GOB on MR's gate low (MRGN) instead of MRG_LOW, which waited for RST's fall; the Schmitt is reset as K falls (MF), so that the old event's output cannot arm a second count (docs/failures.md 81-84); the timer, not resized (it ran 1.8 ns from MR's release at ss_hot extracted, not 0.7), now ends a reset only where K has not latched | rows dead_time_rearm (1.94 to 3.84 ns, worst at ss_hot), rearm_evts (1 at every corner), saturation_period (2.00 to 3.88 ns, worst at ss_hot), saturation_evts (0) |
| E2 | an avalanche during the reset: MR's gate toggled and the charge reached 6.94 pC at ss_hot in the review's deck | K's pull-down widened so that K trips on GB below the gate driver's trip: MR lets go once and stays off for the rest of the reset (docs/failures.md 83, 85) | rows mr_turnons (1 turn-on per reset at every corner) and inreset_evts (0); the charge row charge_in_reset is not met (1.25 to 2.42 pC, worst at ss_hot, against 1.125 pC) and stands in signoff/pending after the attempts of docs/failures.md 83-85. The bench's steps at a 5 % live line did not make the tree of d2bfc6d toggle at tt or ss_hot (1 turn-on per reset); a scratch copy of it at the review's 50 % live line did (three turn-ons in one reset at ss_hot), and gave 1 on this design (docs/failures.md 85) |
| E3 | drawing the macro in one piece breaks the planted fault on MRG_LOW's wire estimate, the wire estimates and the benches' hierarchical probes | belongs to the macro's issue ("The macro drawn whole, with the integrator's views"); not done here | - |
| E4 | model_agreement drew each event's dead time from the between-channel spread while the channel compared with it has no mismatch | the model is compared at its one simulated dead time; the five mismatch samples' spread only sets a population band and a drawn count, printed beside it (n_model, n_model_spread, n_band_lo, n_band_hi) | tests/test_model.py (the compared count equals the one-tau count at 0 and 5 % spread, a band that collapses at zero spread and orders with a longer tau, a negative or garbled spread fails); model_agreement (at most 1.39 % (ss_cold), against 3 %) |
| E5 | the datasheet called VREF10 "the 10 ns setting" and gave no dead time per VREF per corner | the datasheet's generated table gives the dead time at each of the deadtime bench's eight VREF points and at VREF10 for each corner, and says how it moves with temperature | docs/datasheet.md (table from the CI run of b28b74a) |

Lesser points: quench_margin and rst_mr_ns are said to time MR's turn-on
by MRG_LOW's fall (the configuration's about and the benches' comments);
failure 78's text on RMP in power-down is corrected; the datasheet's
"short timer" is gone; `cells/*.spice` open with their `.subckt` line, with
capitals section markers and end-of-line comments, their history in
docs/failures.md 87-88; the benches keep their title line without a summary
below it. The powerdown deck's `.ic` cases on RMP, which the precharge
overrides at once, and the deck probes by hierarchy belong with E3.
