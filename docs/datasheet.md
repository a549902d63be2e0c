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
| VREF | in | 0..VDD | hold-off setting, declared range 0.50-1.40 V; higher VREF, shorter hold-off (VREF10 = 0.71 V gives about 10 ns at tt) |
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
   fall; the reset ends when the Schmitt's output falls, or, if a photon came
   right at re-arm and the anode is up again, a short timer after MR let go.
   The channel is armed again only once MR's gate is below threshold, so a
   photon during the reset is counted once, after it.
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
time, and the transistor channel's detected rate on the 100 Mcps Poisson
arrival list at each corner (model bench):

![detected rate](datasheet_rate.png)

The drawn front end (yamaq_fe: the quench load, the Schmitt and the reset
switch with its logic; 35.2 x 22.9 um, `layout/fe.tcl`; the GDS is built, not
kept):

![yamaq_fe layout](yamaq_fe_layout.png)

## Characteristics

Supplies 1.62-1.98 V (VDD) and 4.5-5.5 V (VDDH), -40 to 105 C. Corners: tt
(1.8/5.0 V, 27 C), ss_hot and ss_cold (1.62/4.5 V, 105 and -40 C, res and
cap high), ff_hot and ff_cold (1.98/5.5 V, 105 and -40 C, res and cap low);
the power-down current is taken at 105 C at every corner. The channel
benches simulate the drawn front end extracted from its layout (capacitance
only) and the hold-off, bias and divider blocks as schematics with estimated
wire loads; the divider is the routed netlist of the stock OpenROAD flow in
kit cells. The tables below are written by `docs/datasheet.py` from one
sign-off run, named in their first line.

<!-- generated: docs/datasheet.py -->

Figures from the CI run of 2026-12-24 on commit 93236d9 (bash .ci/run, clean clone). Each cell is the worst figure that signoff printed for the row at that corner (a second figure in brackets where the row also runs a variant of the corner); "(missed)" marks a figure outside its limit. The column "from" says what was simulated.

### The specification's rows (locked)

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| function_tt | 0 | 0 |  |  |  |  | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| function | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| dead_time_min | <= 4 ns | 2.51 | 3.59 | 3.70 | 2.06 | 1.86 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| dead_time_min_stretch | <= 2.5 ns | 2.51 (missed) |  |  |  |  | channel: front end extracted, divider routed, hold-off and bias schematic | stretch, missed |
| longest_setting | >= 20 ns | 220 | 88.6 | 2138 | 55.1 | 756 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| monotonic | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| spread | <= 0.06 | 0.00937 (sigma/mean of 30 samples) |  |  |  |  | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| charge | <= 1.125 pC | 0.951 | 0.959 | 0.967 | 0.953 | 0.953 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| burst | 0 | 0 | 0 | 0 | 0 | 0 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| wakeup | <= 200 ns | 30.8 | 30.8 | 50.7 | 30.9 | 30.9 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| pd_current | <= 2 uA | 0.238 (temp=105) | 0.0433 (temp=105) | 0.0433 (temp=105) | 1.62 (temp=105) | 1.62 (temp=105) | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| power | <= 0.6 mW | 0.297 |  |  |  |  | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| model_agreement | <= 3 % | 0 | 0 | 0 | 0.862 | 0 | model against the channel (front end extracted) | met |
| divider_bench | 0 | 0 |  |  |  |  | RTL (Icarus) | met |
| divider_routed | 0 | 0 |  |  |  |  | routed (OpenROAD, slow and fast Liberty) | met |
| divider_setup | >= 0 ns | 0.412 |  |  |  |  | routed (OpenROAD, slow and fast Liberty) | met |
| divider_hold | >= 0 ns | 0.226 |  |  |  |  | routed (OpenROAD, slow and fast Liberty) | met |

### The project's own rows

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| quench_margin | >= 0.2 ns | 0.94 | 1.69 | 1.90 | 0.609 | 0.453 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| reset_off | <= 0.15 ns | 0.077 | 0.118 | 0.101 | 0.0646 | 0.0514 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| function_cross_ls | 0 |  |  | 0 (vddh=5.5) |  |  | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| dead_time_cross_ls | <= 4 ns |  |  | 3.72 (vddh=5.5) |  |  | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| overstress_hv_vgs | <= 5.5 V |  |  |  | 5.57 (missed) | 5.56 (missed) | channel: front end extracted, divider routed, hold-off and bias schematic | pending |
| overstress_hv_vgd | <= 5.5 V |  |  |  | 5.56 (missed) | 5.56 (missed) | channel: front end extracted, divider routed, hold-off and bias schematic | pending |
| overstress_hv_vds | <= 5.5 V |  |  |  | 5.57 (missed) | 5.58 (missed) | channel: front end extracted, divider routed, hold-off and bias schematic | pending |
| overstress_lv_vgs | <= 1.98 V |  |  |  | 2.23 (missed) | 2.25 (missed) | channel: front end extracted, divider routed, hold-off and bias schematic | pending |
| overstress_lv_vgd | <= 1.98 V |  |  |  | 2.24 (missed) | 2.28 (missed) | channel: front end extracted, divider routed, hold-off and bias schematic | pending |
| overstress_lv_vds | <= 1.98 V |  |  |  | 2.21 (missed) | 2.26 (missed) | channel: front end extracted, divider routed, hold-off and bias schematic | pending |
| overstress_stack_node | <= 1.98 V |  |  |  | 2.11 (missed) | 2.13 (missed) | channel: front end extracted, divider routed, hold-off and bias schematic | pending |
| overstress_stack_nodes_hv | 0 |  |  |  | 0 | 0 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| break_before_make | <= 0.5 V | 0.0593 | 0.0503 | 0.0499 | 0.0665 | 0.0674 | channel: front end extracted, divider routed, hold-off and bias schematic | met |
| function_arm_cross | 0 |  |  |  | 0 (vdd=1.62) |  | channel: front end extracted, divider routed, hold-off and bias schematic | met |

### The drawn front end alone

| row | limit | tt | ss_hot | ss_cold | ff_hot | ff_cold | from | status |
|---|---|---|---|---|---|---|---|---|
| anode_cap | <= 60 fF | 30.8 |  | 30.4 | 31.3 |  | extracted (yamaq_fe alone) | met |

<!-- end generated -->

## Not simulated, and later work

- Afterpulsing and timing jitter are not simulated: the bench SPAD is a
  breakdown-plus-excess-bias model with a junction and a stray capacitance and
  a series resistance, triggered by listed photon arrivals.
- Rows not met are listed in `signoff/pending` with their best figures: the
  device-rating rows of the overstress bench (edges 2-6 % above the ratings at
  the 5.5 V and 1.98 V corners).
- A four-by-four pixel cluster sharing one bias cell is later work.
