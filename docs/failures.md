# Design failures

Each failure met on the way: what failed, its cause, its fix. Figures are
from the bench or run that each row names; rows 1-33 from block benches
(`benches/blocks/`; those of yamaq_reset and yamaq_holdoff were removed after
the first cut) or channel decks with schematic netlists.

| # | block | what failed | cause | fix |
|---|---|---|---|---|
| 1 | yamaq_sense | First Schmitt (standard-Vt, 1 um NMOS stack): VT+ 1.10-1.24 V, VT- 0.27 V at ss_cold (DC ramp) | the NMOS stack could not pull the mid node down before the PMOS stack at 0.8-0.9 V; the PMOS side tripped too late at ss_cold | low-Vt input pairs, 3 um NMOS, 0.84/0.35 um PMOS, L 1 um feedback: VT+ 0.76-0.89 V, VT- 0.52-0.65 V over the five corners |
| 2 | yamaq_bias | VCAS sat at 0.2 V after a power-down at the start of a run; the anode then floated | with the leg open VCAS is held by nothing but leakage, and junction leakage pulled it to ground | a small 5 V level shifter in the bias cell parks VCAS at VDD in power-down (MVC) and turns the PMOS mirror off (MPU) |
| 3 | yamaq_bias / yamaq_quench | SENSE reached VDD + 0.15 V (ff_hot) and VDD + 0.38 V after adding a resistor to the replica (R5) | the replica ran at too high a current density; the resistor was first put in the replica's source, where the replica's own current raises VCAS instead of lowering it | replica 20 um wide; the replica's reference NRP sits below VDD, fed by a sink of twice the replica current through RRP |
| 4 | yamaq_bias | With no MIM on VCAS the anode's 3 V onset kicked VCAS up 0.4 V and SENSE with it | MC's gate-drain capacitance against only the replica's gate capacitance | 5 x 5 um MIM on VCAS; the kick is about 0.15 V |
| 5 | yamaq_quench | SENSE crept to VDD + 0.11 V during an 89 ns hold-off at tt (function bench) | with ML off the only current on SENSE is MC's subthreshold current, and SENSE rises with the log of the hold time | MT, a trickle sink of ~0.25 uA at tt that stays on through HOLD (it drains the floating anode by ~0.8 V per us; over the longest setting at ss_cold, 2.1 us, the anode may sag toward ~1.2 V, far from re-arm; SENSE's level over that hold was not measured) |
| 6 | yamaq_quench | SENSE rose to VDD + 0.34 V right after PD release (function bench, tt) | MT's 25 fF of gate capacitance coupled VBQ's 0.8 V start-up step into SENSE | MTC, a minimum cascode with its gate on VDD, between SENSE and MT |
| 7 | benches/spad.inc | The bench SPAD re-latched 0.5-0.9 ns after an onset (function bench re-arm sweep, tt) | its set and hold thresholds were sharp and without hysteresis, so a photon exactly at the 0.3 V line, and a clear exactly at 100 uA, could chatter | set threshold falls 0.5 V and clear threshold rises to 150 uA as the latch changes state |
| 8 | benches/spad.inc | The avalanche latch and its output were shorted | SPICE names are case-blind: the latch's internal node `lat` was the port `LAT` | internal nodes renamed `nlat`, `nqc` |
| 9 | benches | Every channel transient took 40-80 s per 100 ns | `.tran 5p` also sets the largest step to 5 ps | `.option trtol=1` with a 1 ns largest step: the same dead time within 0.1 % in a tenth of the time |
| 10 | yamaq_reset | MR turn-off 0.42 ns | the 1.8 V-gated direct pull-down fought the driver PMOS while the shifter's node rose slowly | a self-timed pulse that lifts the driver's input; 0.33 ns at tt, still over the 0.2 ns budget |
| 11 | yamaq_reset | the MRG sense node reached 2.12 V at ss_cold with VDD 1.98 V | coupling from MR's gate through the sense NMOS's gate-drain capacitance | a 1.8 V cascode on that node (which slowed MRG_LOW to 0.19 ns) |
| 12 | yamaq_reset | power-down current 0.57 uA at ff_hot | leakage of L 0.15 um PMOS that are off in power-down | L 0.2 um on those devices: 0.019 uA |
| 13 | yamaq_reset | Ron 490 Ohm at ss_hot with an 8 um MR | mobility at 105 C | MR 11 um: 393 Ohm |
| 14 | yamaq_holdoff | DLY to RST took 0.30 ns | a three-PMOS series stack pulled RST up | the latch moved to its complement node N with an RST inverter: 0.17 ns, still over the 0.1 ns budget |
| 15 | yamaq_holdoff | DLY took 0.51 ns to clear | the restore Schmitt's high threshold and a slow ramp precharge | the Schmitt gated by the event gate: 0.055 ns |
| 16 | channel | A spurious Q3 flip 9 ns after its clock, once, in a tt function run before fix 7 | not established; it did not recur in the runs after fix 7 | open: watched by the function bench's edge census |
| 17 | channel | charge per avalanche 2.79 pC when a photon arrives at re-arm while MR is still on (avalanche bench, tt; second review, case 5) | MR stays on 0.5-0.8 ns after the anode reaches 0.3 V, against an avalanche of 2.5 mA | open: pending; MR's turn-off must start before the 0.3 V line and take under 0.15 ns |
| 18 | channel | spread 12 % sigma/mean at the 10 ns setting (30 mismatch samples, tt) against 6 %, with VREF10 = 0.585 V | VREF10 put the starving device in weak inversion, where the dead time doubled per 30 mV of VREF, so a few mV of threshold mismatch moved it 10 % | the steering fix (20) needs more ramp charge, which moves VREF10 to 0.725 V, where the dead time changes 0.6 % per mV; see signoff/pending for the figure now |
| 19 | channel | at the 20 ns setting in a 5 ns photon train the dead time cycled between 21.6 and 29.5 ns with a period of about 7 events and never settled within 10 % (wakeup bench, tt) | the VREF pin is fed through 10 kOhm: idle, ISTV was clamped to VSS and the starving device sat in triode; each ramp took it into saturation, and the change of its gate charge kicked VREF by several mV per event (with the pin driven through 1 Ohm the same train settled: 19.6-21.3 ns) | 20 |
| 20 | yamaq_holdoff | (fix of 19) | | ISTV is steered to VDD by a PMOS while the ramp is idle, so the starving device carries its current all the time and never leaves saturation; the ramp cap went from 21 to 8 fF as ISTV now starts each ramp at VDD. Wakeup at tt: dead times 19.8-20.7 ns, t_ns 50.8 ns. Cost: I_STV flows continuously (budgeted as the bias legs' 0.09 mW) and the ramp's minimum grew 0.7 ns (tt dead time at VREF_MAX 2.37 -> 3.07 ns) |
| 21 | benches | dead time 18.4 ns at ss_cold at VREF_MAX in the first full run | the bench's photon came 35 ns after PD release, while VCAS was still settling (1.58 V at 39 ns, 2.66 V at 139 ns at ss_cold), so the figure was a wake-up, not a dead time | the isolated-photon benches (deadtime, spread, avalanche, the wakeup bisection) fire at 240 ns; wake-up is the wakeup row's |
| 22 | benches/measure.py | at ss_cold an EVT rise that came 15 ns after its avalanche (VCAS still settling) counted as one missed and one extra edge | a fixed 3 ns matching window | each avalanche owns the interval to the next onset and must see exactly one EVT rise there |
| 23 | benches/measure.py, benches/spad.inc | at the 20 ns setting some events showed a 40 ns or a 0 ns dead time (wakeup bench, ff_cold, ff_hot, ss_hot) | a photon right at re-arm starts an avalanche within a few ps of the anode's dip under 0.3 V, which the saved waveform does not resolve, so the measured dead time ran on to the next reset; a dip during reset could also end a dead time at once | a dead time ends at the anode's fall through 0.3 V after it was quenched above 1.5 V, or at the next onset if earlier (an onset proves the re-arm); in the bench SPAD the set hysteresis now starts only once the latch is past 0.2, so no set can begin above the 90 % line |
| 24 | yamaq_fe layout | PMOS gates left unconnected and m1 minimum-area errors on their contacts after the first placement (Magic DRC) | Magic's device generator centres the cell's bounding box; with the gate contact on one side only, the diffusion sits 0.155 um (NMOS) or 0.18 um (PMOS) off the cell's origin, away from the contact, so pins computed from the origin missed | layout/fe.tcl places each cell by that offset, half of (gate-to-contact + 0.035 um) |
| 25 | yamaq_fe layout | LVS refused the schematic: it holds ideal elements (CWSCH, CWSENSE, CWMRG, CWAN) | the leaves carried wire-estimate capacitors | removed from the leaves, whose wires are now extracted; the two routes that leave the front end (SCH to the hold-off block, the anode from the macro pin) are estimated in cells/yamaq.spice |
| 26 | yamaq_fe layout | eleven "parent and child disagree on CIF" errors on the thick-oxide marker (HVI) when Magic wrote the GDS | HVI is derived from the 5 V diffusions, once in each device cell and again in the parent where guard rings and devices meet | the GDS is written flat, so HVI is made once for the whole block |
| 27 | yamaq_fe layout | diffusion (0.195 um) and m1 (0.08 um) spacing errors between the VDD tap and the 4 um PMOS XMG1C, which also made the 1.8 V stripe 2 um taller | one tall device set the PMOS row's height | XMG1C and XMEP drawn as two halves in parallel (LVS merges them), the row 2 um tall, the tap 0.45 um above it |
| 28 | yamaq_fe layout | LVS: en, enb and p5en unmatched after the halves were added | the VDD rail ended short of the last PMOS half, whose source floated, so the two halves were not in parallel and every net through them differed | the rails run past the last device |
| 29 | yamaq_fe layout | m2 spacing errors between via2 pads on neighbouring tracks, m1 spacing between a gate stub from below and one from above in one column | tracks 0.40 um apart under via2 pads 0.28 um tall; facing stubs of two nets need two tracks between their ends | tracks 0.45 um apart, facing stubs of different nets on tracks two apart; the script's wire check names any two nets whose metal is closer than its spacing |
| 30 | yamaq_quench | (first cut) NT, the node between MTC and MT, reached 6.0 V at ff_cold and 8.4 V at ff_hot about 4 ns after PD release, across 1.8 V devices, and held it over 0.1 ns (overstress bench) | not established; suspected: ngspice's quasi-static charge partition puts part of the channel charge of the long MT (0.42/16 um) onto a ~1 fF node as VBQ rises, and MTC (gate at VDD, SENSE pinned at VDD) cannot drain it | open: pending (overstress_stack_node and the lv rows); since closed by row 49: the cause was confirmed (MT as six 2 um segments brought NT down to 1.9 V in the overstress bench; the kit models with trnqsmod=1 still gave 7.3 V), and MT is gone |
| 31 | yamaq_reset, yamaq_bias | the 5 V level shifters' PMOS saw 6.11 V gate-source at ff_cold and 5.98 V at ff_hot against 5.5 V (overstress bench; 5.95 and 5.86 V held over 0.1 ns) | their cross-coupled nodes undershoot 0.45-0.6 V below VSS on the shifter edges while the PMOS sources sit at VDDH 5.5 V; why they undershoot so far is not established | open: pending (overstress_hv rows); yamaq_bias mended by row 53 (yamaq_reset no longer has LS_RST; its LS_PD is left as it was drawn) |
| 32 | benches | a measure that fails in a deck's loop or accumulation could leave a figure standing on another run's value (design review: deadtime reads ton and tre once per VREF point) | ngspice leaves a vector as it was when its `meas` fails, and the decks tested only some of their measures | every measured vector of every deck (deadtime, spread, avalanche, powerdown, power, wakeup) is set to an impossible value (-1 for times and charges, 1e30 for averages and levels) in the run's own plot before its `meas` and tested after; one left there voids the run, which prints why and no figure. A copy of deadtime.sp with the photon of one point removed prints `point 3 has no onset at 240 ns or no re-arm (ton -1, tre -1)` and no min_ns or max_ns |
| 33 | benches/measure.py, benches/burst.sp | at ss_cold only 146 of the 200 listed photons avalanched, and burst still printed errors = 0 (design review) | the census matched EVT rises against avalanches but never avalanches against the listed photons; and the burst began at 30 ns, while the bias was still settling from the PD release at 5 ns (100-200 ns at ss_cold) | the burst measurement reads tests/cases/burst_photons.txt and counts each listed photon with no latch rise within 0.3 ns as an error (missed_photons); the function bench counts none, as its photons may fall in dead time; the burst starts at 250 ns and the run lasts 1265 ns. At tt and both ff corners: 200 photons, 200 avalanches, errors 0. At ss_cold and ss_hot 150 avalanche (missed_photons 50, errors 50): in the train the dead time at VREF_MAX grows from 4.4 to 5.8 ns, past the 5 ns spacing, and every fourth photon finds the anode still held near 2.9 V; open, in signoff/pending |
| 34 | yamaq_holdoff | dead time at VREF_MAX 4.44 ns at ss_cold against 4.0 (first cut; design review C1) | the unstarved floor and the starved ramp ran in series (1.21 + 1.73 ns at ss_cold), although the floor alone guards the quench | the ramp starts with the floor (GO) and the restore Schmitt's top PMOS is the floor's detector (FDB), so DLY rises when both are over: evt_dly_ns 1.16 ns at tt, 1.78 at ss_cold (breakdown bench, schematic). With the reset below: dead time 2.16 ns at tt, 3.19 at ss_cold |
| 35 | yamaq_reset | attempt 1 at C2 (MR off within ~0.15 ns of re-arm): a fast 5 V switch MRS in series under the level-shifted MR, opened by a 1.8 V gate on SCH; the anode ended at -0.3 V after each reset and took ~15 ns to come back (breakdown bench, tt) | with MRS open first, MR's own channel charge (~60 fC at a 4.5 V gate) went into the floating anode when MR's gate fell afterwards; the Schmitt's falling edge also took 0.3 ns | dropped: MR itself is now a wide g5v0d10v5 device with a 1.8 V gate swing, driven straight from 1.8 V logic (no level shifter on the reset path), so its turn-off is one 1.8 V edge and its channel charge is small |
| 36 | yamaq_reset | attempt 2: G = RST and SENSE high; a photon at re-arm gave 1.65 pC, and MR switched on and off twice in one reset (avalanche bench, tt) | the second avalanche lifted SENSE again while RST was still high, so G turned MR back on into it | a latch K, cleared by SENSE low while RST is high, keeps MR off to the end of the reset |
| 37 | yamaq_reset | attempts 3 to 5 at a faster turn-off: a tapered inverter chain on SENSE, a common-gate NMOS trip, a skewed first stage; the charge got worse at ss (1.5-3.0 pC at ss_cold) | at ss_cold a standard-Vt PMOS with its gate on SENSE has almost no overdrive until SENSE is below ~0.5 V, so every inverting stage on SENSE started late, and three stages cost ~0.25 ns there | kept the two-stage path (GB = NAND3 of RST, K and SENSE, then G) with a wide low-Vt PMOS on SENSE that trips near 1 V: off_ns 0.07-0.15 ns over the five corners; charge with a second photon 0 and 0.05 ns after re-arm 0.98-1.07 pC (breakdown bench and a two-point avalanche deck, schematic) |
| 38 | yamaq_fe layout | 44 m1 spacing errors (Magic DRC) at the top of the four-finger PMOS driver XMGP of the redesigned reset | at the generator's default finger pitch (0.475 um at L 0.15 um) there is no room for a poly contact on every finger on one side, so it put every other gate contact on the far side, against the VDD strips that run to the rail | every multi-finger 1.8 V device drawn with min_effl 0.25 and min_allc 0 (pitch 0.54 um, every gate contact on the channel side); XMPS (L 0.35 um) with min_allc 0 |
| 39 | benches/fe.sp | no anode_cap_ff: the anode's 2.8 V crossing was not found (tt, schematic) | the fixed 800 fC step (100 uA for 8 ns) lifted the anode to only about 2.7 V once MR's 40 um drain was on it | the source charges each anode from 5 to 18 ns and lets go as it nears 3.3 V, so the anode passes 2.8 V whatever the front end adds and stays below VDDH |
| 40 | yamaq_fe layout | the 3.5 um wide XMPS, centred over its 2 um NMOS, reached over the SL inverter's PMOS (via1 0.01 um from one of SL) | a "+" place leaves room for the device placed, not for the wider one set over it | XMPS placed first in its row, XMNS under it |
| 41 | yamaq_fe layout | m3 columns of different nets 0.2-0.5 um apart: PD beside PDB, p5enb beside pb and PD, the VSS link of the two stripes beside PD (wire check) | columns set on contacts that lie closer than the m3 pitch (0.63 um) | columns moved apart; PD crosses the stripe on the NMOS row's bottom track; the 5 V ring reaches the 1.8 V stripe's right end, where the VSS link stands |
| 42 | yamaq_fe layout | with MR at 4 um (the planted fault reset_switch_tenth), LS_PD slid left over G's column (m3 spacing) | LS_PD took the next free place after MR | LS_PD and the P5 driver anchored over the K latch |
| 43 | yamaq_fe layout | m3 columns of RSTD and K 0.62 um apart (wire check; Magic DRC met3.2, 18 boxes), after the RSTD delay was put before the K latch | the K latch took the next free place after XMD2, whose drain column (RSTD) then stood 0.01 um short of the m3 pitch from K's column on the latch's left contact | the K latch placed 0.1 um further right |
| 44 | benches/fe.sp | at ff_hot the anode stood at 1.96 V from t = 0 (extracted and schematic), so the charging step began there and not at 0 V; tt and ss_cold started at 0 V | the SENSE pin holds itself on once SCH is high (PINB = not(PD or (SCH and RSTB))); with no reset before HOLD rose, the DC solution at ff_hot was the state with the pin on, SENSE at VDD and the anode pulled up through MC | RST high for the first 0.5 ns, so that every corner starts from a reset as in the channel: the anode starts at 0 V at ff_hot (anode_cap_ff 18.45 fF on the schematic against 18.08, mr_on_ns 0.373 against 0.374) |
| 45 | channel | the function run at ss, -40 C, VDD 1.62 V, VDDH 4.5 V with res and cap low (crossing x_ss_cold_rlow, `make crossings`, docs/crossings.md) gave errors 3 (extra 2, count 1), and the same with VDDH 5.5 V; the locked corners and the four other crossings give 0 | after the 1 us power-down, the photon at 2380 ns comes 35 ns after the release while VCAS is still low (1.49 V from 2350 to 2370 ns, 1.6 V at 2380, 2.0 V at 2400, 2.55 V at 2449 ns; about 2.7 V settled): SENSE climbs only to 0.80-0.93 V over 20 ns, past VT+ (SCH up at 2392 ns), and EVT rises three times (2392.3, 2395.8, 2399.3 ns) for that one avalanche before MR resets the anode at 2402 ns. Seen in the same deck rerun with VCAS, SCH and RST saved; suspected: MR's gate waits for SENSE high (its input trips near 1 V), so each fixed-width RST ends with the anode still up and the channel fires again. Why only res and cap low show it was not established | fixed by row 48 (the SENSE pin): the crossing gives errors 0 since |
| 46 | yamaq_sense | VT+ 0.910 V (sample 15) and 0.903 V (sample 24) of 30 mismatch samples at ss_cold against the 0.7-0.9 V target (`make mismatch`, docs/mismatch.md); the other corners and VT- hold in every sample | VT+ at ss_cold is 0.889 V without mismatch, 11 mV under the target's top, and its mismatch sigma is 7.1 mV | open: not fixed (signoff/pending mismatch_once); SENSE stops near 1.1 V at ss_cold, so about 0.19 V remains above the worst sample |
| 47 | yamaq_reset | with a photon at re-arm the avalanche bench gave 2.47 pC at ss_cold, but 1.01 pC with a 0.02 ns largest step (schematic) | the latch K was cleared by a detector of its own on SENSE (SL, a skewed inverter) whose trip at ss_cold lay below the short dip of SENSE before the new avalanche lifted it again; whether the dip crossed it depended on the time step, and MR came back on | K is cleared by GB's own rise, once RSTD (RST delayed ~0.15 ns, after GB's fall) is high: the same trip that turns MR off latches it off; 0.90-0.95 pC over the five corners at d = 0 to 0.1 ns (schematic) |
| 48 | channel | function errors 3 and 4 at ss_cold and ss_hot (schematic), three to four EVT rises for the photon 35 ns after a PD release; the same as row 45 at a crossing | after a release VCAS settles for ~100 ns at ss; SENSE's high level, VCAS less one threshold, was then ~0.8-0.9 V, at the reset's SENSE trip, so MR let go at once and the hold-off fired again until the anode was down | the SENSE pin (yamaq_quench): a PMOS holds SENSE at VDD while SCH is high and RST low, and in power-down, so every reset starts with SENSE at VDD; errors 0 at the five corners and at ss_cold with VDDH 5.5 V (schematic) |
| 49 | yamaq_quench | (fix of rows 30 and 48) | | the pin also keeps SENSE from creeping above VDD through a long hold-off (R5) and from floating at a PD release (C5), so the trickle sink MT/MTC and the PD-only pin MPD were removed; the 1 fF node NT with them |
| 50 | yamaq_reset | power-down current 2.36 uA at ff_hot, 105 C (limit 2) after the reset's redesign | MR's gate pull-up XMGP, 8 um at L 0.15 um, off in power-down with 1.98 V across it, leaked 0.75 uA | XMGP 10 um at L 0.2 um: 1.61 uA (schematic) |
| 51 | yamaq_reset | the RSTD delay's first node rd1 went 0.5 V past both rails (overstress bench, ff_hot) | an L 1 um inverter, whose own gate-drain capacitance coupled RST's edges onto its weakly driven output | an L 0.5 um inverter loaded by a gate capacitance (XMDC): rd1 within -0.19 and 2.05 V |
| 52 | yamaq_fe | with the front end drawn and extracted, a photon at re-arm gave 1.25 pC at ss_hot and 1.16 pC at ss_cold (0.99 pC at tt) | SENSE followed the anode down ~30 ps later than on the schematic (MC 4 um into ~50 fF of SENSE) and the SENSE trip came lower, so MR let go later | MC 8 um and the trip's NMOS XMNS 0.6 um (a higher trip): extracted 0.96-0.98 pC over the five corners; dead time 1.84-3.66 ns extracted |
| 53 | yamaq_bias | the PD shifter's cross-coupled nodes undershot 0.4-0.55 V below VSS at ff, 6.0 V on its PMOS; NC between MCM and MCC reached 2.45-2.6 V (overstress bench) | the released low node floated while the other swung 5.5 V; NC floated in power-down | cross-coupled 5 V keepers and MIM on the shifter's input edges (undershoot -0.02 V, its devices 5.53-5.54 V); MCC's gate on PDB and XMNCZ holding NC at VSS in power-down (NC 1.5-1.7 V) |
| 54 | yamaq_holdoff | the restore Schmitt's stack node sp0 floated to 2.2-2.3 V at ff while GO was low; ISTV rose 0.7-0.8 V over VDD at a PD release (overstress bench) | sp0 sat between two off PMOS; at release the ramp started while the starving device's channel was still filling and cut ISTV off from VDD | a keeper XMS0K holds sp0 at VDD while GO is low; GOB's PD input delayed ~2.5 ns (RPD, CPD) so that the steering PMOS holds ISTV until the starving device has settled |
| 55 | yamaq_fe layout | LVS: "the device at (30.19, 15.5) reaches the rest of its net only through the well or substrate" (XMQB), after LS_PD's keepers were added at the 5 V stripe's right end | the keepers took the 5 V ring past the 1.8 V stripe's end, and the VSS column that joins the ring's VSS edge to the VSS tap (at the ring's right edge) then stood off the tap's rail: the whole ring's VSS met the rest only through the substrate | the VSS tap drawn as far right as the 5 V ring; LVS 67 devices and 11 ports match |
| 56 | yamaq_fe layout | the MIMs CP5EN and CP5ENB first failed Magic and KLayout DRC: capm.11 and capm.2b_a (HOLDB's column within 1.34 um of a cap, and NL's column within 1.2 um of a bottom plate), met3.3d, met4.2; a first placement also shorted HOLDB to VSS | the kit's cell is 5.06 um wide (the bottom plate's contact strip right of the cap), wider than the 3.6 um assumed | the caps side by side above NL's column's top, 1.7 um clear of HOLDB's column and 5 um apart, their m4 tracks above them 0.6 um apart |
| 57 | tests/faults/anode_route_wide.patch | with MS and the MIMs left of MC the planted fault (anode route ten times wide) shorts ANODE to VSS and stops the layout script | the anode column grows left from MC's inner contact into NL's column and CP5ENB's bottom plate | open: the planted case stays ten times wide as specified and is listed as a miss in signoff/pending (the fault run builds no layout); twice the width fits but adds only 0.7 fF, which no row can see; a wide planted route needs NL's column and the MIMs moved away from MC's left side |
| 58 | channel | function errors 6 at ff, 105 C, VDD 1.62 V with VDDH raised to 5.5 V (the crossing x_ff_hot_lowv run with the project row function_cross_ls's VDDH, `make crossings`, front end extracted): after the 1 us power-down the arming reset was followed by an EVT rise with no avalanche, 0.6 ns later, which the divider counted; the crossing at VDDH 4.5 V, the five corners and ss_cold with VDDH 5.5 V give 0 | the run rerun with the hold-off's and the reset's nodes saved: the arming reset discharges the anode from VDDH, and its RST was ended by the reset latch's timer (0.6 ns from RST's rise) 0.8 ns after RST rose, with the anode still at 2.1 V; the SENSE pin (on while SCH is high and RST low) then fought MC, so SENSE hung near 0.26 V; MR let go at SENSE's 1 V trip, MRG_LOW rose, and SCH fell 0.5 ns after MR let go, too late: EVT = SCH and ARMED rose. A scratch deck of the arming reset alone showed the timer ending it at every corner and crossing, with SCH falling 0.55 ns after MR let go at ss_hot too | attempt 1: the timer charges only while RST is high and MR's gate is low (a PMOS on MRG in series with its charge switch, an NMOS on MRG clearing it); MRG, MR's gate, is a new port of yamaq_fe (labelled on the drawn core) and of yamaq_holdoff; RT 40 -> 70 kOhm. The timer now ends a reset only when SCH stays high after MR has let go (a photon at re-arm); the arming reset ends on SCH's fall at every corner and crossing (timer 0.30 ns or more behind it), the crossing's function run gives errors 0, and dead time, charge and burst are unchanged (breakdown at tt, ss_cold, ff_hot; avalanche at ss_hot; burst at ss_cold). Kept as the project row function_arm_cross |
| 59 | benches/avalanche.sp | after row 58's fix the crossing x_ss_cold_rlow (`make crossings`) gave charge 1.175 pC against 1.125, all of it at d = 0 (a second photon right at re-arm); before the fix 1.074 pC there | rerun alone with other largest steps, the same d = 0 case gave 1.175 (1 ns), 0.958 (0.1 ns), 1.048 (0.05 ns), 1.003 (0.02 ns), 0.967 (0.01 ns) and 0.965 pC (5 ps): the figure depended on where the time points fell while MR lets go, not on the design | runs 2 to 12 of the bench put a breakpoint every 5 ps over 2 ns from 0.1 ns before the re-arm that run 1 measures (a pulse source that drives only a resistor): 0.968 pC at that crossing, 0.906-0.910 pC for d = 0.05 to 0.5 ns; the bench takes 4 minutes there instead of about 3 |
| 60 | tb/tb_yamaq_div3.sv | the divider bench reported 21926 failures on a correct divider | Icarus 13's `$isunknown` on a concatenation that holds a net returned 1 with every bit 0 or 1 | each output bit is checked for 0 or 1 on its own |
| 61 | tb/tb_yamaq_div3.sv | the illegal-state test did not compile (force from an automatic variable refused; from a module variable evaluated once) | Icarus's limits on force | each illegal state forced as constants, one case each |
| 62 | model/agreement.py | the command bench's deck had no PD buffer (sky130_fd_sc_hd__buf_2) | signoff adds the kit cells that deck benches name to their netlists, not to a command bench's | the buffer listed in the bench's cell list |
| 63 | tests/faults/armed_from_ramp.patch | the planted fault (ARMED's second term from the ramp end, DLYB = not DLY, in place of MRG_LOW) is not caught: model_agreement gives 0 % at tt, and the function bench errors 0 | ARMED's other term, not RST, holds EVT off until RST clears after SCH's fall, and DLYB is back high before MR turns on, so ARMED returns about 0.4 ns earlier, never later | none: the design and the row stay as they are; the fault stays as specified and is a listed miss (signoff/pending); on scratch copies only a late arming of about 3 ns or more moves the count past 3 % |
| 64 | flow/config.mk | the stock power grid failed (PDN-0185) with a 24 um core | its first met4 and met5 straps need 28.8 um of core each way | core 30.4 x 29.9 um |
| 65 | flow/grt_clock.tcl | after global routing the half-cycle paths were timed at 0.9 ns, not 0.6 | the stock global-route step re-creates the clock with its period alone and drops the waveform | the step's post hook reads the SDC again; flow/run.sh checks the waveform in the final SDC |
| 66 | flow/run.sh | an antenna report that is empty when clean cannot count as a parsed zero, and the final report's worst-slack section has no hold line | the flow's report formats | the antenna count from the routing log's check line; the slacks from per-corner timing runs (flow/corners.tcl) |
| 67 | flow/constraint.sdc | divider_setup -1.50 ns (first flow run): EVT to OUT held to the architecture's 0.6 ns at ss, and the slow Liberty corner timed at the fast corner's 1.8 ns EVT with a 0.6 ns low phase | no kit flop and buffer reach 0.6 ns into 200 fF at ss (2.10 ns routed, 1.23 ns the best pair in Liberty, 1.12 ns the hand-made divider in SPICE); and the channel cannot make a 1.8 ns EVT at ss, where its shortest dead time is 3.55 ns and EVT's low time at least 2.0 ns (function runs) | each Liberty corner timed alone at the shortest EVT the channel makes there (1.8 ns with 0.6 ns low at the fast corner, 3.4 ns with 1.2 ns low at the slow one); OUT held to one EVT period, as the host counts its transitions with no clock; the 0.6 ns budget listed as unmet in signoff/pending. Setup slack 0.41 ns, hold 0.23 ns (make flow) |
| 68 | CI | `.ci/run` took 53 minutes on 8 cores (226 CPU-minutes), of which the planted fault reset_switch_tenth's deadtime runs took 55 CPU-minutes | with MR at a tenth of its width the channel never re-arms (MR lets go at SENSE's 1 V trip with the anode still near 1 V), and the deadtime bench simulated all eight points, the first 4.24 us long, each with the channel firing again and again | the deadtime bench runs from VREF_MAX (the shortest transient) down and stops at the first point that fails (its run is void in any case): about 2 minutes a corner under that fault; the avalanche bench's breakpoints cover 1 ns instead of 2 (the same charges to 1 fC at tt) |
| 69 | CI | a clean-clone `.ci/run` took 80 minutes on 8 cores of a slower machine (rows 53, faults 24; design review D4); here the avalanche bench took 5.3 minutes a corner (tt) | the avalanche bench ran twelve transients of 300 ns, one per second-photon delay, each with its own operating point and 240 ns of settling; the deadtime bench ran 740 ns (4.24 us at VREF_MIN) after dead times of 2-2200 ns; the spread bench's 30 samples ran 740 ns for a 10 ns dead time; ngspice's default sparse solver | the avalanche bench runs the isolated photon, then one 535 ns transient with eleven pairs 25 ns apart and breakpoints every 5 ps over 1 ns at each pair's re-arm only (2.0 minutes at tt; charges the same to 0.1 fC at tt, 0.6 fC at ss_cold); each deadtime run stops once the anode is back below 0.2 V (`stop when`), so a channel that never re-arms still runs to the end; spread ends at 280 ns; KLU in every run ([spice] options, a burst deck at tt 348 s against 435 s, the same census); the model bench runs its Poisson list beside its other decks (1.8 against 4.5 minutes at tt). Tried and dropped: the burst and the model's Poisson runs at ngspice's default trtol (7), 3.2 and 1.7 times faster with the same census at tt and at all five corners with the bias extracted, but with the hold-off extracted too the bench SPAD's latch chattered at a quench at ff_hot (lat 1 to 0.34 to 0.54 to 0 within 0.1 ns: a second onset with no photon and no EVT, four times in the burst); both are back at trtol 1. While rewriting the avalanche deck its first run voided itself: a vector made after the first transient was gone after the second; the accumulators are made before the first transient |
| 70 | yamaq_bias | first drawings (layout/bias.tcl) failed Magic's DRC: MQL over MNCZ overlapped MQS (licon, poly, li, mcon spacing); a 0.055 um met1 notch at the 5 V PMOS gates (met1.2, 183 boxes); MPC's gate stub 0.09 um from MRP's via pads; MSW's two fingers at the default pitch; MQD's drain stub 0.05 um from its gate contact | a device placed over another left room only for the one under it; the top gate track at ym+7.1; placement pitches | MQL in its own column, MNCZ under its left contact; four gate tracks from ym+5.5 to ym+6.85 (VCAS shares one with PH, PB with PHB); MPC 0.45 um right of MRP's last gate; MSW with min_effl 0.25; MQD's drain on the upper track, VBQ's column joining it |
| 71 | yamaq_bias | LVS: MVC's source (VDD) unconnected | the VDD tap ended left of MVC's column | the tap runs on under the 5 V stripe's right end |
| 72 | channel | wakeup at ss_cold with the bias extracted gave no figure ("the dead time has not settled by the end of the run"), then 190.7 ns (schematic 50.7) | two causes: (a) after the PD release VCAS starts late: PB falls 1.6 V from VDDH on about 1 uA of mirror current, and with 5.1 fF of drawn wire on PB VCAS rose ~15 ns later than on the schematic, so the first event's dead time was 44.6 ns against 23.3; (b) the bench: photons every 5 ns against a 20 ns setting that the bisection lands just under 20 ns (20.01-20.03 at ss_cold extracted) put a photon right at each re-arm, and every other dead time came out 22.0 ns, at the 10 % bound | (a) MPU next to MPB, VCAS's column off MPC's gate, PDD and PDB across the VBQ row in m4: PB 3.55 fF, first event 39-43 ns; (b) the wakeup bench fires a photon 1 ns after each re-arm (benches/rearm.inc) instead of a 5 ns grid: dead times 43.1, 20.35, then 20.00-20.08 ns, wakeup 71.2 ns at ss_cold with the bias extracted (`signoff sim signoff/yamaq.toml wakeup --corner ss_cold`) |
| 73 | model bench | with the planted fault mrg_low_wire_3p the model bench exited 1 at ss_cold, so the row was an error there, not a catch | its energy run (12 photons) lost two photons, and that check was fatal | a photon lost in the energy run now leaves out energy_pj only (no row uses it) and the count comparison goes on; every other error still ends the bench with status 1 |
| 74 | yamaq_holdoff | review D7 (one more attempt at the overstress_lv rows): in the re-arm race at ff_cold the latch node N went about 0.2-0.3 V above VDD (XMHN2 Vgs 2.2477 V, XMHP2 Vgd 2.2813 V; overstress bench, schematic hold-off) | at re-arm, with MRG_LOW high, N and np1 are held only by the minimum keeper XMNP3-XMNP4 (with XMNP7 between them); a photon right at re-arm raises SCH, and XMNP5's turn-off couples its channel charge into N and np1 (about 2.22 V) | XMNP4 and XMNP7 widened from 0.42 to 1.5 um: the hold-off's peaks 60-65 mV lower (Vgs 2.1837 V, Vgd 2.2184 V at ff_cold) for 47 ps more dead time at ss_cold; XMNP3 (gate on DLY) at 0.84 and 1.5 um as well took 15-30 mV more for 96-153 ps more and was not kept. The rows stay open, now set by the front end's SENSE-pin gate and the kit's flip-flops |
| 75 | yamaq_holdoff | the first drawn hold-off (layout/holdoff.tcl, one 45 um stripe) had its floor at 1.66, 2.52 and 1.28 ns at tt, ss_cold and ff_hot extracted (schematic 0.89, 1.37, 0.66) against 1.6 ns, and the channel's dead time at VREF_MAX, ss_cold, at 5.67 ns against 4.0 with it extracted | the drawn wire on the timing nodes (F 6.6 fF beside CF's 9.5 fF, DLY 13, GOB 10, RMP 6.6, N 20, SCH 14, MRG_LOW 17), mostly local: stubs, gate tracks, columns through the stripe, MIM straps; spreading the tracks did nothing, and a resizing alone took the channel to 5.10 ns; LVS compared a finger-split res_high_po with one long body (57 against 62 um), and capm.11 keeps other m3 1.34 um from a MIM | two stripes with a channel of eight m2 tracks (27.7 x 42.6 um), the resistors over their devices and the MIMs just above the resistors' ends; sizes that count the drawn wire, in the schematic and the layout alike: CF and CR 1 x 1 um, RF six fingers of 8 um, the GOB stack 1.26 um, XMPF 2 um, the floor's detector 0.84/1.68 um, the Schmitt's PMOS stack 1.9 um, the latch's set stack 3 um; the schematic writes each resistor as its six drawn fingers in series; the block's floor 0.90, 1.23 and 0.74 ns (SIGNOFF PASS of signoff/yamaq_holdoff.toml). The channel's dead time at VREF_MAX stays over the limit at ss (row 76) |
| 76 | channel | with the front end, the hold-off and the bias all extracted, dead_time_min is 4.44 ns at ss_cold and 4.16 ns at ss_hot against 4.0 (2.99 ns at tt; `signoff sim signoff/yamaq.toml deadtime --corner ss_cold`); VREF10 = 0.71 V gave 11.67 ns at tt | at VREF_MAX, ss, the hold-off now ends on the starved ramp, not on the floor: RMP creeps down near 0.4 V and DLY takes about 1 ns to rise through the restore Schmitt's PMOS stack into its 9 fF of wire; the quench margin is 2.7 ns there, so the floor is not what limits it | fixed in row 77; before it, open in signoff/pending after the three recorded attempts on the drawn hold-off (rows 75 and this one: 5.67, 5.37 folded, 4.38-4.44 folded and resized); next, DLY's PMOS stack as a mirrored six-finger diffusion with DLY on the shared contact (-0.28 ns on the extracted netlist), the Schmitt over the latch, N's 20 fF cut. VREF10 moved to 0.73 V (10.24 ns at tt, benches/vref.inc) |
| 77 | yamaq_holdoff | (fix of 76, the fourth attempt) the breakdown of the 4.44 ns at ss_cold, VREF_MAX (the VREF_MAX point of the deadtime deck rerun on the extracted netlist with the hold-off's nodes saved): onset to GOB 0.59 ns, GOB to FDB (the floor) 0.96 ns, GOB to DLY 2.21 ns, DLY to RST 0.63 ns, RST to re-arm 1.00 ns | the restore Schmitt's pull-up was three regular-Vt PMOS in series (FDB's and two on RMP) with a weak PMOS feedback lowering the falling trip: at ss_cold it tripped with RMP near 0.35-0.45 V, on the ramp's tail, where the starving device has left saturation and RMP falls at a fifth of its early slope; DLY then rose slowly through that stack into its 9 fF of wire, and DLY's slow edge cost 0.2 ns more in the latch | scratch edits of the extracted netlist, one at a time: a two-inverter driver on DLY, 4.44 -> 4.11 ns; the PMOS feedback dropped, 4.01; the stack's two RMP devices low-Vt (l 0.35 um), 3.63; FDB out of the stack into a NAND2 with dlyi (FD = not FDB) and a driver, 3.53; one low-Vt pull-up of 1.9/0.35 um in place of the stack, 3.29 ns (ss_hot 3.46, tt 2.44, ff_cold 1.84; longest setting 45 ns at ff_hot, quench margin 0.47 ns at ff_cold). Kept in cells/yamaq_holdoff.spice and layout/holdoff.tcl (32.0 x 42.6 um, the block's LVS match); with all three blocks extracted and rows 78 and 79 applied, `signoff sim signoff/yamaq.toml deadtime` gives 3.50 ns at ss_cold, 3.63 at ss_hot, 2.56 at tt, 2.19 at ff_hot, 1.92 at ff_cold (longest setting 46.8 ns at ff_hot, quench margin 0.556 ns at ff_cold); VREF10 moved to 0.70 V |
| 78 | yamaq_holdoff | after row 77, pd_current was 3.18 uA at ff against 2.0 (1.74 before; the channel's spec run, all three blocks extracted) | the new low-Vt pull-up XMS2P leaks from VDD to VSS in power-down: RMP is held at VDD there (XMPR, with GO low), so the low-Vt PMOS sits at zero gate drive, in subthreshold, against the Schmitt's NMOS stack and XMS4N, both on, and the new NAND2 and driver added their regular-Vt PMOS leakage at 105 C | a regular-Vt header XMS5P (1.9/0.15 um, gate GOB, high in power-down) in series with XMS2P, then the floor detector's inverter PMOS XMFDP and DLY's driver PMOS XMDDP as high-Vt devices: the header took the channel to 2.09 uA at ff_hot (`signoff sim signoff/yamaq.toml powerdown`); on a scratch copy of that run the two high-Vt PMOS, one at a time, gave 2.12 -> 1.81 -> 1.73 uA; in the channel 1.71 uA at ff_cold and ff_hot (powerdown bench, all three blocks extracted), dead_time_min 3.63 ns at ss_hot |
| 79 | yamaq_reset | after row 77, burst missed 11 of 200 photons at ss_cold and 6 at ss_hot (66 and 50 before row 77; `signoff sim signoff/yamaq.toml burst`) | with the shorter hold-off the re-arm chain, not the ramp, sets the dead time at 5 ns spacing: MRG_LOW rose slowly at ss through its 1 um series PMOS pull-up into about 35 fF of drawn wire, and the logic re-arm chain took about 4.7 ns at ss_cold, so photons landing in that window started no avalanche | MRG_LOW's series pull-up XMLP1 and XMLP2 from 1 to 2 um (cells/yamaq_reset.spice, layout/fe.tcl): on a scratch copy of the burst deck at ss_cold, 250-700 ns, missed 4, 0 and 0 photons at 1, 2 and 3 um; burst errors 0 at ss_cold and ss_hot in the channel (all three blocks extracted), SIGNOFF PASS of signoff/yamaq_fe.toml |
| 80 | planted fault armed_from_ramp | once the hold-off was drawn and listed with its layout, the fault's patch still changed only cells/yamaq_holdoff.spice, so the channel, which simulates the hold-off extracted from build/layout/yamaq_holdoff.gds, never saw it: its model_agreement run judged the clean circuit | a schematic-only patch with no layout to rebuild was right while the hold-off was schematic; drawing the block moved what the channel simulates to the layout | the patch now makes the slip in layout/holdoff.tcl as well (the four gates move from the MRG_LOW net to the DLYB net; LVS still matches) and the fault's build is `make layout`; in the faults check of the CI run of 56bd176 the extracted channel carries it (count_error_pct 1 at tt, 1.064 at ff_cold against 0 without it), still under the row's 3 % (signoff/pending) |
| 81 | channel | review E1 reproduced with benches/rearm.sp (a second photon 0.05 ns after re-arm, VREF_MAX) on the tree of d2bfc6d, all three analog blocks extracted: that avalanche's dead time 6.60 ns at ss_hot and 4.53 ns at tt (limit 4.0); benches/saturation.sp (a photon every 0.2 ns) gave onsets every 6.14 ns at ss_hot and 4.36 ns at tt (`signoff sim signoff/yamaq.toml rearm|saturation`) | the new avalanche lifts SENSE before SCH has fallen, so the latch N holds RST through its RST, SCH and TB term until the timer ends, 2.9 ns after re-arm at ss_hot; ARMED (MRG_LOW) then waits for RST's fall | fixed in rows 82-84 |
| 82 | yamaq_sense / yamaq_holdoff | attempt 1 at row 81: SCH gated in the front end by the reset block's latch K (SCH = Schmitt and K, a NOR output stage), so that SCH falls as MR is latched off and clears RST by the hold-off's existing SCH path; schematic front end, ss_hot: the second avalanche's dead time 4.48 ns (3.51 ns for the first) | the clear still ran SCH, N, RST, MRG_LOW and EVT one after the other (about 1.7 ns from MR's release to EVT at ss_hot), and SCH came back only when K did, a slow inverter after RST's fall | not kept: the hold-off takes K itself (row 83) |
| 83 | yamaq_holdoff / yamaq_fe | attempt 2 at row 81: K, MR latched off, becomes a port of the front end and the hold-off; in the hold-off K low pulls N high (XMNP8) and opens N's hold term (XMNN8), and EVT and GOB are armed by MRGN = not MRG (MR's gate low) in place of MRG_LOW, which waits for RST; a PMOS on K in the Schmitt (MF) speeds up SCH's fall after a clean reset; hysteresis on MR's release by a PMOS from G onto GB (XMPFB). Extracted, ss_hot: first avalanche 3.80 ns (3.63 before), the second 4.06 ns, saturation period 4.09 ns | XMPFB fought GB's fall at MR's turn-on (mr_rearm_ns 0.97 ns against 0.77 at ss_hot) | XMPFB removed; K's pull-down XMKN1/XMKN2 from 1 to 2.5 um instead, so that K trips on GB below the gate driver's trip and MR lets go once per reset; XMNP8 straight to VDD: second avalanche 3.56 ns at ss_hot, saturation 3.62 ns |
| 84 | channel | after row 83, function errors 2 at tt with the front end extracted (extra 1, count 1; errors 0 with it schematic): after the PD release the arming reset's re-arm photon started an avalanche while VCAS was still climbing, so SENSE stopped near 0.8 V, inside the Schmitt's hysteresis band; EVT rose for it as N cleared, then MF pulled the Schmitt low, EVT fell, and EVT rose again when VCAS let SENSE past VT+ | the hold-off re-armed (K low, one stage) before MF had settled the Schmitt; after a clean reset SCH also fell only 0.04-0.08 ns ahead of N's rise at ss, GOB dipping to 1.25 V | the hold-off gets KD, K two stages late (an inverter from KB, yamaq_reset), so the Schmitt is settled before the hold-off re-arms; MF 1 um and the Schmitt buffer's NMOS 2 um so that SCH falls within about 0.25 ns of MR's release; second avalanche 3.84 ns and saturation 3.88 ns at ss_hot (extracted) |
| 85 | yamaq_reset | review E2, charge_in_reset (benches/inreset.sp, the bench SPAD live above 5 % of its excess, a photon as MR pulls the anode through 2.7 to 0.3 V): 1.45 pC at tt and 2.37 pC at ss_hot on the tree of d2bfc6d against 1.125 pC; MR's gate rose once per reset there too at these steps (with the SPAD live above 50 %, as in the review, MRG rose three times in one reset at ss_hot: mr_on_per_reset 1.5) | the avalanche current flows through MR until SENSE reaches the reset's 1 V trip: the anode settles where MR's current meets the avalanche's (about 0.9 V at ss_hot, MR's gate at 1.62 V), and the avalanche then recharges it passively from there | attempt 1 (row 83, XMPFB): 1.27 pC at tt, 1.97 at ss_hot (schematic front end); attempt 2 (K's trip lowered, rows 83-84): 1.47 and 2.42 pC extracted, MR once per reset at live 5 % and 50 %; attempt 3, on a scratch copy of b28b74a with the front end schematic: the reset's SENSE trip raised (XMNS 0.42 um, XMPS 16 um) so that MR lets go earlier when an avalanche holds SENSE up: 1.24 and 1.86 pC at tt and ss_hot against 1.28 and 2.00 pC without it, but the dead time at VREF_MAX 0.10-0.18 ns longer (3.57 ns at ss_hot against 3.38, the wider XMPS on SENSE), not kept; open: signoff/pending charge_in_reset |
| 86 | planted fault armed_from_ramp | its patch no longer applied once EVT and GOB were armed by MRGN (row 83) | the patch replaced MRG_LOW on those four gates | the patch now replaces MRGN by DLYB on them, in the schematic and layout/holdoff.tcl alike, and drops the MRGN inverter |
| 87 | cells/*.spice | the netlists carried their history in comments (earlier designs, review ids, overstress figures) and opened with port and operation summaries | comments grew with each fix | each netlist opens with its .subckt line, capitals section markers, end-of-line comments; the history is in the rows above (rows 3-6, 19-20, 30-31, 34-36, 47-54, 78) and in row 88 |
| 88 | yamaq_reset / yamaq_quench (history moved from the netlists) | GB's stack with RST and K on top coupled RST to 2.17 V and K to 2.46 V at ff_cold on GB's rise; K's and RST's turn-off took GN1 and GN2 under the off XMNS to -0.5 V, and a reset ending with K high left GN1 at -0.24 V (ff_hot); XMG2A on top of the P5 enable's stack left g2m at -0.2 V (2.17 V across it, ff); a 1.8 V MS let ML's channel charge take NL to -0.37 V when VBQ fell on a PD entry inside a hold-off (2.35 V across MS, ff_cold) (overstress bench) | nodes left between off devices, coupled by the edges around them | the SENSE device on GB with the wide RST and K devices below it; XMPG and XMPH hold GN1 at VDD; XMG2A at the stack's foot; MS a g5v0d10v5 device |
| 89 | yamaq_sense | `make mismatch` after rows 83-84: VT+ at ss_cold past the 0.9 V budget in 18 of 30 samples (worst 0.922 V), nominal 0.901 V against 0.889 V before (`signoff sim benches/crossings.toml sense`); the block bench had first given no figure at all, its instance lacking the new K pin | SB carries the release device MF and a 2 um buffer NMOS, and the bench's 10 ns ramp reads the added delay as threshold (a 4 um buffer PMOS, tried, moved VT+ by 2 mV) | the block bench's instance ties K high; open: signoff/pending mismatch_once |
