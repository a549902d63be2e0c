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

Detected against photon rate at the 10 ns setting: the model's
non-paralyzable curve, m = n / (1 + n tau), with each corner's simulated dead
time; the band mean +- sigma of the detected rate over a population of
channels whose dead time spreads as the model bench's five fixed-seed
mismatch samples give (tau_sigma_pct: 1.93 % at tt, 1.00 to 2.41 % at the
other corners; five samples estimate it roughly, and the spread row's 30
give 1.18 % at tt), also in % of the single-channel curve in the lower
panel; and the transistor channel's detected rate on the 100 Mcps Poisson
arrival list at each corner (model bench in the CI run of 56bd176, all
three analog blocks extracted: count error 0 % at tt, ss_hot and ff_cold,
1.39 % at ss_cold, 0.86 % at ff_hot):

![detected rate](datasheet_rate.png)

The model bench compares again at lambda tau of about 2 on a 200 Mcps list
(tests/cases/poisson_200mcps), once, outside CI (`make model-rate2`: its
channel run takes about 2 minutes more at tt). Run of 2026-12-24 at tt on
6bedfcf, all three analog blocks extracted: 193 photons at 196 Mcps, lambda
tau 1.94; the channel counted 66, the model 67 (each event's dead time drawn
from the samples' spread), count error 1.5 %.

The drawn front end (yamaq_fe: the quench load, the Schmitt and the reset
switch with its logic; 35.2 x 22.9 um, `layout/fe.tcl`; the GDS is built, not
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
VBQ on an MC-sized and an ML-sized gate), extracted, at tt (CI run of 56bd176): 2.94 uA into
ISTV at VREF10 (0.70 V) and 35.5 uA at VREF_MAX (budget 50 uA at typical), VCAS
2.73 V, VBQ 0.84 V. The channel rows below simulate it extracted.

![yamaq_bias layout](yamaq_bias_layout.png)

The drawn hold-off (yamaq_holdoff; 32.0 x 42.6 um, `layout/holdoff.tcl`;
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

Figures from the CI run of 56bd176 (2026-12-24, clean clone, empty HOME). Each cell is the worst figure that signoff printed for the row at that corner (a second figure in brackets where the row also runs a variant of the corner); "(missed)" marks a figure outside its limit. The column "from" says what was simulated.

### The specification's rows (locked)

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| function_tt | 0 | 0 |  |  |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| function | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| dead_time_min | <= 4 ns | 2.56 | 3.63 | 3.50 | 2.19 | 1.92 | channel: front end, hold-off and bias extracted, divider routed | met |
| dead_time_min_stretch | <= 2.5 ns | 2.56 (missed) |  |  |  |  | channel: front end, hold-off and bias extracted, divider routed | stretch, missed |
| longest_setting | >= 20 ns | 179 | 73.0 | 1543 | 46.8 | 639 | channel: front end, hold-off and bias extracted, divider routed | met |
| monotonic | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| spread | <= 0.06 | 0.0118 (sigma/mean of 30 samples) |  |  |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| charge | <= 1.125 pC | 0.955 | 0.961 | 0.969 | 0.95 | 0.952 | channel: front end, hold-off and bias extracted, divider routed | met |
| burst | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| wakeup | <= 200 ns | 27.0 | 27.4 | 71.2 | 27.2 | 27.4 | channel: front end, hold-off and bias extracted, divider routed | met |
| pd_current | <= 2 uA | 0.249 (temp=105) | 0.044 (temp=105) | 0.044 (temp=105) | 1.71 (temp=105) | 1.71 (temp=105) | channel: front end, hold-off and bias extracted, divider routed | met |
| power | <= 0.6 mW | 0.354 |  |  |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| model_agreement | <= 3 % | 0 | 0 | 1.39 | 0.862 | 0 | model against the channel (front end, hold-off and bias extracted, divider routed) | met |
| divider_bench | 0 | 0 |  |  |  |  | RTL (Icarus) | met |
| divider_routed | 0 | 0 |  |  |  |  | routed (OpenROAD, slow and fast Liberty) | met |
| divider_setup | >= 0 ns | 0.412 |  |  |  |  | routed (OpenROAD, slow and fast Liberty) | met |
| divider_hold | >= 0 ns | 0.226 |  |  |  |  | routed (OpenROAD, slow and fast Liberty) | met |

### The project's own rows

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| quench_margin | >= 0.2 ns | 1.03 | 1.82 | 1.77 | 0.768 | 0.556 | channel: front end, hold-off and bias extracted, divider routed | met |
| reset_off | <= 0.15 ns | 0.0776 | 0.119 | 0.102 | 0.0655 | 0.0524 | channel: front end, hold-off and bias extracted, divider routed | met |
| function_cross_ls | 0 |  |  | 0 (vddh=5.5) |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| dead_time_cross_ls | <= 4 ns |  |  | 3.50 (vddh=5.5) |  |  | channel: front end, hold-off and bias extracted, divider routed | met |
| overstress_hv_vgs | <= 5.5 V |  |  |  | 5.57 (missed) | 5.56 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_hv_vgd | <= 5.5 V |  |  |  | 5.56 (missed) | 5.56 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_hv_vds | <= 5.5 V |  |  |  | 5.57 (missed) | 5.58 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_lv_vgs | <= 1.98 V |  |  |  | 2.21 (missed) | 2.24 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_lv_vgd | <= 1.98 V |  |  |  | 2.21 (missed) | 2.24 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_lv_vds | <= 1.98 V |  |  |  | 2.19 (missed) | 2.25 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_stack_node | <= 1.98 V |  |  |  | 2.10 (missed) | 2.09 (missed) | channel: front end, hold-off and bias extracted, divider routed | pending |
| overstress_stack_nodes_hv | 0 |  |  |  | 0 | 0 | channel: front end, hold-off and bias extracted, divider routed | met |
| break_before_make | <= 0.5 V | 0.0588 | 0.0499 | 0.0492 | 0.066 | 0.0667 | channel: front end, hold-off and bias extracted, divider routed | met |
| function_arm_cross | 0 |  |  |  | 0 (vdd=1.62) |  | channel: front end, hold-off and bias extracted, divider routed | met |

### The drawn front end alone

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| anode_cap | <= 60 fF | 30.8 |  | 30.4 | 31.3 |  | extracted (yamaq_fe alone) | met |

### The drawn hold-off alone

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| floor | <= 1.6 ns | 0.899 |  | 1.28 | 0.747 |  | extracted (yamaq_holdoff alone) | met |

### The drawn bias alone

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| istv_max | <= 50 uA | 35.5 |  |  |  |  | extracted (yamaq_bias alone) | met |

<!-- end generated -->

## Not simulated, and later work

- Afterpulsing and timing jitter are not simulated: the bench SPAD is a
  breakdown-plus-excess-bias model with a junction and a stray capacitance and
  a series resistance, triggered by listed photon arrivals.
- Rows not met are listed in `signoff/pending` with their best figures:
  the overstress rows only. Their limits are the project's own, the supply
  maxima (5.5 V across a g5v0d10v5 device's terminals, 1.98 V across a 1.8 V
  device's): the kit declares a voltage rating only for its 20 V devices.
  In the overstress bench (CI run of 56bd176, the three analog blocks
  extracted) the 5 V devices peak 1.2-1.5 % above 5.5 V on edges, the 1.8 V
  devices 10.8-13.6 % above 1.98 V, and the hold-off's stacked node np0
  6.1 % above 1.98 V; the kit's own flip-flops in the divider show 1.8 V
  peaks of 2.17-2.40 V in the same run.
- A four-by-four pixel cluster sharing one bias cell is later work.
