# YAMAQ datasheet: SPAD active-recharge front end, one pixel channel (SKY130)

## What it is

YAMAQ is a hard macro for a SKY130 LiDAR receiver: one pixel channel that
quenches, holds off and resets an external single-photon avalanche diode
(SPAD), with a hold-off set by an analog pin (VREF), power-down with a defined
wake-up, and a divide-by-three readout to one pad. The SPAD's cathode sits on
its own bias, breakdown plus 3 V; the macro works on its anode.

- Mixed passive-active quenching: a 5 V cascode (gate VCAS) onto a 1.8 V sense
  node quenches the avalanche passively; a Schmitt trigger senses it.
- Hold-off: the longer of a fixed RC floor and a ramp starved by a current that
  VREF sets directly (no mirror), the two started together.
- Reset: a 40 um thick-oxide switch MR, its gate driven from 1.8 V logic,
  pulls the anode to ground and lets go as soon as the sense node, which
  follows the anode down, is below about 1 V; a latch keeps it off for the
  rest of the reset.
- Readout: a self-correcting twisted ring of three flip-flops (kit cells) on
  the event clock; the pad toggles once every three events.
- Power-down: the anode is held at VDDH (the SPAD 1.5 V or more below
  breakdown) by a thick-oxide clamp P5, break-before-make with MR; every bias
  leg opens.

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| ANODE | inout | 0..VDDH | SPAD anode |
| VREF | in | 0..VDD | hold-off setting, declared range 0.50-1.40 V; higher VREF, shorter hold-off (VREF10 = 0.70 V gives about 10 ns at tt) |
| PD | in | VDD | 1 = power-down |
| OUT | out | VDD | pad output (200 fF route): changes level once every three events |
| RES1, RES0 | out | VDD | divider state {Q2, Q1} for the on-chip readout (OUT = Q3) |
| VDD | supply | | 1.62-1.98 V |
| VDDH | supply | | 4.5-5.5 V |
| VSS | supply | | ground |

## Operation

1. Idle: MR off; the sink ML holds SENSE and ANODE at 0 V with a few uA; the
   SPAD sits at 3 V excess bias; the channel is armed.
2. Avalanche: the anode rises; SENSE follows through the cascode and crosses the
   Schmitt's upper threshold; the event clock EVT rises and clocks the divider.
   SENSE is then pinned to VDD while the anode stays up.
3. Hold-off: the floor and the VREF-starved ramp run side by side; the later of
   the two ends the hold-off.
4. Reset: MR turns on, the anode falls to 0 V; MR lets go on the sense node's
   fall, and a latch (K) keeps it off for the rest of the reset, so it turns
   on once per reset. The reset ends, and the channel is armed again, as soon
   as MR is latched off: a photon at re-arm, or one during the reset, starts
   its own hold-off at once and is counted once (the Schmitt is reset as MR
   lets go, so the old event's output cannot count twice). A timer after MR's
   release ends the reset only if the latch did not.
5. Power-down (PD = 1): the anode goes to VDDH, SENSE to VDD, the bias legs
   open and the divider is held in reset. After PD falls, the first hold-off
   is an arming cycle: it resets the anode and counts nothing, because the
   divider leaves reset only at the first EVT fall after release.

Dead time runs from avalanche onset until the anode is back within 10 % of the
excess bias (at or below 0.3 V).

## Rebuilding the count

The host counts E, the OUT transitions from a PD release until PD next rises,
reads OUT and RES before it raises PD (raising PD resets the divider), and
rebuilds the count as

    N = 3 E + r,   r = (Q1 xor Q3) + (Q2 xor Q3),   Q3 = OUT, Q2 = RES1, Q1 = RES0.

The ring steps through Q1 Q2 Q3 = 000, 100, 110, 111, 011, 001 and back, one
flip-flop changing per event; OUT rises at the third event and falls at the
sixth. Worked example: after 11 events OUT has changed three times (events 3,
6 and 9), so E = 3, and the state is 001 (Q1 = 0, Q2 = 0, Q3 = 1):
r = (0 xor 1) + (0 xor 1) = 2, and N = 3 x 3 + 2 = 11. The two states outside
the ring (010, 101) return to it within two events.

## Curves

Dead time against VREF at the five corners (deadtime bench, one isolated photon
at each of 8 VREF points):

![dead time against VREF](datasheet_deadtime.png)

Wake-up: the dead time of each event after a PD release, photons every 5 ns,
at each corner's 20 ns setting (wakeup bench):

![wake-up](datasheet_wakeup.png)

Detected against photon rate at VREF10 (0.70 V, the 10 ns setting at tt):
the model's non-paralyzable curve, m = n / (1 + n tau), with each corner's
simulated dead time; the band mean +- sigma of the detected rate over a
population of channels whose dead time spreads as the model bench's five
fixed-seed mismatch samples give (tau_sigma_pct 0.89 to 1.74 % over the
corners; five samples estimate it roughly, and the spread row's 30 give
1.46 % at tt), also in % of the single-channel curve in the lower panel;
and the transistor channel's detected rate on the 100 Mcps Poisson arrival
list at each corner. The model bench compares the channel, one sample with
no mismatch, with the model at its one simulated dead time (count error 0 %
at tt, ff_hot and ff_cold, 0.99 % at ss_hot, 1.39 % at ss_cold); the spread
only widens the population band, which the bench prints beside the count
(model bench in the CI run of b28b74a, all three analog blocks extracted):

![detected rate](datasheet_rate.png)

The model bench compares again at lambda tau of about 2 on a 200 Mcps list
(tests/cases/poisson_200mcps), once, outside CI (`make model-rate2`: its
channel run takes about 2 minutes more at tt). Run of 2026-12-24 at tt on
6bedfcf, all three analog blocks extracted: 193 photons at 196 Mcps, lambda
tau 1.94; the channel counted 66, the model 67, count error 1.5 % (that run's
model drew each event's dead time from the samples' spread; it has not been
rerun with the comparison at the one dead time, nor on the re-arm of this
design).

Under strong light (benches rearm, saturation and inreset, CI run of b28b74a, all three
analog blocks extracted, VREF_MAX): a second photon 0.05 ns after the anode
is back starts its own hold-off at once, and that avalanche's dead time is
1.94 to 3.84 ns over the corners (3.84 ns at ss_hot, against 4.0 ns), with
one EVT for it; under a photon every 0.2 ns the onsets come every 2.00 to
3.88 ns (3.88 ns at ss_hot), one EVT a cycle, so the saturated count rate
is that of the isolated dead time. An avalanche during the reset (a photon
as MR pulls the anode through 2.7 to 0.3 V, the bench SPAD live above 5 % of
its excess) turns MR on once per reset and is counted once, but carries
1.25 to 2.42 pC, past the 1.125 pC row (listed in `signoff/pending`).

Dead time and temperature at a fixed VREF: the hold-off is set by the
starving device's current, which rises with temperature at a fixed gate
voltage, and its degeneration is inactive at the long settings, so the dead
time at one VREF falls as the die warms. At VREF10 (0.70 V) it runs from
9.95 ns at tt to 9.84 ns at ss, 105 C, and 17.9 ns at ss, -40 C, and from
6.97 ns at ff, 105 C, to 10.8 ns at ff, -40 C (the table below, generated
from the same run). VREF10 is the 10 ns setting at tt only; a setting that
holds its ns over temperature is beyond the specification.

The drawn front end (yamaq_fe: the quench load, the Schmitt and the reset
switch with its logic; 36.5 x 22.9 um, `layout/fe.tcl`; the GDS is built, not
kept):

![yamaq_fe layout](yamaq_fe_layout.png)

The drawn bias (yamaq_bias; 24.9 x 54.7 um, `layout/bias.tcl`; the GDS is
built, not kept): at the bottom the resistor field, RRP as two series halves
of 22.5 um at the left, the MIMs CPDD, CPDB and CVC stacked in the middle, and
RDEG right under the source of the starving device MST (6 x 5 um, one
finger) at the 1.8 V stripe's right end; the VBQ copies MQD, MCM and MRS in
a row of their own under the VSS tap, gates down as ML in yamaq_fe; the 5 V
replica MRP, the cascode MCC, the PD shifter, the PMOS mirror, MPU and MVC
in guard rings (p+ on VSS, n-well on VDDH) at the top. Signed off alone by
`signoff/yamaq_bias.toml` (DRC, LVS, C extraction) with `benches/bias.sp`
(VREF through 10 kOhm, PD through a kit buffer, ISTV held at 1.2 V, VCAS and
VBQ on an MC-sized and an ML-sized gate), extracted, at tt (CI run of b28b74a): 2.94 uA into
ISTV at VREF10 (0.70 V) and 35.5 uA at VREF_MAX (budget 50 uA at typical), VCAS
2.73 V, VBQ 0.84 V. The channel rows below simulate it extracted.

![yamaq_bias layout](yamaq_bias_layout.png)

The drawn hold-off (yamaq_holdoff; 33.1 x 42.6 um, `layout/holdoff.tcl`;
the GDS is built, not kept): two 1.8 V stripes with a channel of m2 tracks
between them, the logic and the latch in the bottom stripe, the timer, the
floor, the ramp and the restore Schmitt in the mirrored top stripe, and the
resistors RPD, RT and RF (kit res_high_po, six fingers in series and two
dummies each) with the MIMs CT, CPD, CF and CR above them, right over the
devices they serve, so that F, RMP and T stay a few um long. Signed off
alone by `signoff/yamaq_holdoff.toml` (DRC, LVS, C extraction) with
`benches/holdoff.sp` (the floor alone, EVT to DLY with a strong sink on
ISTV, at most 1.6 ns). The channel rows below simulate it extracted.

![yamaq_holdoff layout](yamaq_holdoff_layout.png)

## Characteristics

Supplies 1.62-1.98 V (VDD) and 4.5-5.5 V (VDDH), -40 to 105 C. Corners: tt
(1.8/5.0 V, 27 C), ss_hot and ss_cold (1.62/4.5 V, 105 and -40 C, res and
cap high), ff_hot and ff_cold (1.98/5.5 V, 105 and -40 C, res and cap low);
the power-down current is taken at 105 C at every corner. The channel
benches simulate the drawn front end, hold-off and bias extracted from
their layouts (capacitance only), with estimated loads for the wires between
the blocks (cells/yamaq.spice); the divider is the routed netlist of the
stock OpenROAD flow in kit cells. The tables below are written by `docs/datasheet.py` from one
sign-off run, named in their first line.

<!-- generated: docs/datasheet.py -->

Figures from the CI run of b28b74a (clean clone, empty HOME, 2026-12-25). Each cell is the worst figure that signoff printed for the row at that corner (a second figure in brackets where the row also runs a variant of the corner); "(missed)" marks a figure outside its limit. The column "from" says what was simulated.

### The specification's rows (locked)

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| function_tt | 0 | 0 |  |  |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| function | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| dead_time_min | <= 4 ns | 2.61 | 3.70 | 3.57 | 2.24 | 1.96 | channel: front end, hold-off and bias extracted, divider routed | met |
| dead_time_min_stretch | <= 2.5 ns | 2.61 (missed) |  |  |  |  | channel: front end, hold-off and bias extracted, divider routed | stretch, missed |
| longest_setting | >= 20 ns | 178 | 72.9 | 1544 | 46.8 | 638 | channel: front end, hold-off and bias extracted, divider routed | met |
| monotonic | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| spread | <= 0.06 | 0.0146 (sigma/mean of 30 samples) |  |  |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| charge | <= 1.125 pC | 0.96 | 0.97 | 0.977 | 0.951 | 0.96 | channel: front end, hold-off and bias extracted, divider routed | met |
| burst | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| wakeup | <= 200 ns | 26.5 | 49.9 | 71.6 | 27.1 | 27.0 | channel: front end, hold-off and bias extracted, divider routed | met |
| pd_current | <= 2 uA | 0.272 (temp=105) | 0.047 (temp=105) | 0.047 (temp=105) | 1.91 (temp=105) | 1.91 (temp=105) | channel: front end, hold-off and bias extracted, divider routed | met |
| power | <= 0.6 mW | 0.371 |  |  |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| model_agreement | <= 3 % | 0 | 0.99 | 1.39 | 0 | 0 | model against the channel (front end, hold-off and bias extracted, divider routed) | met |
| divider_bench | 0 | 0 |  |  |  |  | RTL (Icarus) | met |
| divider_routed | 0 | 0 |  |  |  |  | routed (OpenROAD, slow and fast Liberty) | met |
| divider_setup | >= 0 ns | 0.412 |  |  |  |  | routed (OpenROAD, slow and fast Liberty) | met |
| divider_hold | >= 0 ns | 0.226 |  |  |  |  | routed (OpenROAD, slow and fast Liberty) | met |

### The project's own rows

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| quench_margin | >= 0.2 ns | 1.04 | 1.82 | 1.77 | 0.769 | 0.554 | channel: front end, hold-off and bias extracted, divider routed | met |
| reset_off | <= 0.15 ns | 0.0827 | 0.126 | 0.108 | 0.0699 | 0.0551 | channel: front end, hold-off and bias extracted, divider routed | met |
| function_cross_ls | 0 |  |  | 0 (vddh=5.5) |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| dead_time_cross_ls | <= 4 ns |  |  | 3.56 (vddh=5.5) |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| dead_time_rearm | <= 4 ns | 2.58 | 3.84 | 3.78 | 2.22 | 1.94 | channel: front end, hold-off and bias extracted, divider routed | met |
| rearm_evts | 1 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | channel: front end, hold-off and bias extracted, divider routed | met |
| saturation_period | <= 4 ns | 2.66 | 3.88 | 3.82 | 2.20 | 2.00 | channel: front end, hold-off and bias extracted, divider routed | met |
| saturation_evts | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| charge_in_reset | <= 1.125 pC | 1.47 (missed) | 2.42 (missed) | 2.08 (missed) | 1.33 (missed) | 1.25 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| inreset_evts | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| mr_turnons | <= 1 | 1.00 | 1.00 | 1.00 | 1.00 | 1.00 | channel: front end, hold-off and bias extracted, divider routed | met |
| overstress_hv_vgs | <= 5.5 V |  |  |  | 5.57 (missed) | 5.57 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_hv_vgd | <= 5.5 V |  |  |  | 5.57 (missed) | 5.57 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_hv_vds | <= 5.5 V |  |  |  | 5.57 (missed) | 5.58 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_lv_vgs | <= 1.98 V |  |  |  | 2.21 (missed) | 2.25 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_lv_vgd | <= 1.98 V |  |  |  | 2.21 (missed) | 2.25 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_lv_vds | <= 1.98 V |  |  |  | 2.23 (missed) | 2.26 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_stack_node | <= 1.98 V |  |  |  | 2.12 (missed) | 2.11 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_stack_nodes_hv | 0 |  |  |  | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| break_before_make | <= 0.5 V | 0.0568 | 0.0482 | 0.0471 | 0.0641 | 0.0642 | channel: front end, hold-off and bias extracted, divider routed | met |
| function_arm_cross | 0 |  |  |  | 0 (vdd=1.62) |  | channel: front end, hold-off and bias extracted, divider routed | met |

### The drawn front end alone

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| anode_cap | <= 60 fF | 30.7 |  | 30.3 | 31.2 |  | extracted (yamaq_fe alone) | met |

### The drawn hold-off alone

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| floor | <= 1.6 ns | 0.89 |  | 1.27 | 0.738 |  | extracted (yamaq_holdoff alone) | met |

### The drawn bias alone

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| istv_max | <= 50 uA | 35.5 |  |  |  |  | extracted (yamaq_bias alone) | met |

### Dead time at each VREF setting

| VREF (V) | tt | ss_hot | ss_cold | ff_hot | ff_cold |
|---|---|---|---|---|---|
| 0.500 | 178 | 72.9 | 1544 | 46.8 | 638 |
| 0.629 | 19.5 | 15.8 | 53.6 | 11.0 | 28.1 |
| 0.757 | 7.06 | 7.66 | 10.8 | 5.38 | 6.81 |
| 0.886 | 4.47 | 5.44 | 6.01 | 3.75 | 3.80 |
| 1.014 | 3.53 | 4.54 | 4.64 | 3.03 | 2.84 |
| 1.143 | 3.06 | 4.06 | 3.99 | 2.64 | 2.38 |
| 1.271 | 2.77 | 3.80 | 3.67 | 2.40 | 2.13 |
| 1.400 | 2.61 | 3.70 | 3.57 | 2.24 | 1.96 |
| VREF10 | 9.95 | 9.84 | 17.9 | 6.97 | 10.8 |

<!-- end generated -->

## Not simulated, and later work

- Afterpulsing and timing jitter are not simulated: the bench SPAD is a
  breakdown-plus-excess-bias model with a junction and a stray capacitance and
  a series resistance, triggered by listed photon arrivals.
- Rows not met are listed in `signoff/pending` with their best figures:
  charge_in_reset (an avalanche during the reset, 2.42 pC at ss_hot against
  1.125 pC) and the overstress rows. The overstress limits are the project's
  own, the supply maxima (5.5 V across a g5v0d10v5 device's terminals,
  1.98 V across a 1.8 V device's): the kit declares a voltage rating only
  for its 20 V devices. In the overstress bench (CI run of b28b74a, the three
  analog blocks extracted) the 5 V devices peak 1.2-1.5 % above 5.5 V on
  edges, the 1.8 V devices 11.8-13.9 % above 1.98 V, and the hold-off's
  stacked node np0 7.0 % above 1.98 V; the kit's own flip-flops in the
  divider show 1.8 V peaks of 2.20-2.40 V in the same run.
- A four-by-four pixel cluster sharing one bias cell is later work.
