# YAMAQ: SPAD active-recharge front end (SKY130)

**Why.** A LiDAR receiver counts single photons; each counted avalanche blinds
the diode for its dead time. YAMAQ is one pixel channel, delivered as a hard
macro for a SKY130 automotive LiDAR receiver, that quenches, holds off and
resets an external single-photon avalanche diode (SPAD) with a short, set
dead time, and reports the count on a single pad.

**How.** Mixed passive-active quenching: at ignition a high-impedance load
(a 5 V cascode onto a 1.8 V sense node) quenches the diode passively; a
Schmitt trigger senses the event; a monostable holds off for the longer of a
fixed unstarved floor and a ramp starved by a current that the analog pin
VREF sets directly, the two running side by side; then a wide 5 V switch MR,
its gate driven straight from 1.8 V logic, resets the anode and lets go as
soon as the sense node, which follows the anode down, says the anode is back,
so that a photon at re-arm does not avalanche through it. While the anode is
up and not being reset, the sense node is pinned to VDD. A latch keeps MR off
for the rest of the reset once it has let go, and the hold-off re-arms as
soon as MR is latched off, with MR's gate below threshold: under strong light
a photon at re-arm, or one during the reset, starts its own hold-off at once
and is counted once. A
twisted-ring divide-by-three in kit standard cells drives the pad. PD = 1
holds the anode at VDDH (the diode below breakdown) through a level-shifted
5 V clamp P5, pins the sense node and opens the bias.

**What.** Five leaf blocks in hand-written SPICE on SKY130 kit devices
(`cells/`), the levels `yamaq_fe` (the front end, drawn by `layout/fe.tcl`) and `yamaq`
(the macro); the hold-off and the bias drawn too (`layout/holdoff.tcl`,
`layout/bias.tcl`); the divider in SystemVerilog (`rtl/`) with its Icarus bench
(`tb/`), taken through the kit's stock OpenROAD flow (`flow/`), whose routed
netlist is the divider that the channel benches simulate; the Python model
of the channel (`model/`); plain ngspice benches (`benches/`), the sign-off
configuration (`signoff/`) and the datasheet ([docs/datasheet.md](docs/datasheet.md)).

## Block diagram

```
 SPAD cathode = VBD + 3 V                   VDDH 4.5-5.5 V             VDD 1.62-1.98 V
      |                                          |                          |
    SPAD      +-------------- yamaq_fe (drawn) --+--------------------------+--+
      |       | yamaq_reset:  PD & MRG_LOW -> LS_PD -> P5 (VDDH -> ANODE in PD) |
ANODE +-------+               RST & SENSE high & K -> G (1.8 V) -> MR           |
              |               (ANODE -> VSS); K latch keeps MR off once it let  |
              |               go (KD, K two stages late, to the hold-off);  |   |
              |               MRG_LOW = not(RST or G); MRG = G -------------+   |
              | yamaq_quench: MC cascode ANODE -> SENSE (gate VCAS),        |   |
              |               ML sink (off while HOLD), SENSE pin to VDD    |   |
              |               while SCH and not RST, or PD                  |   |
              | yamaq_sense:  Schmitt SENSE -> SCH, reset as K falls        |   |
              +-------|-----------------------^-----------------------------|---+
                     SCH                   RST, HOLD            MRG_LOW, MRG, KD
              yamaq_holdoff: EVT = SCH & N & not MRG; floor and VREF-starved
                             ramp side by side -> DLY; RST latch (held until MR
                             is on, cleared as soon as MR is latched off (KD),
                             so that a photon at re-arm starts its own hold-off
                             at once; SCH low or a timer as backstops); HOLD
              yamaq_bias:    VREF -> degenerated starving NMOS (ISTV), VCAS replica,
                             VBQ; PD opens every leg and parks VCAS at VDD
              yamaq_div3:    3 x dfrtp twisted ring, clock EVT, reset by PD until
                             the first EVT fall after release   -> OUT (pad), RES[1:0]
```

## Pins

| pin | dir | domain | function |
|---|---|---|---|
| ANODE | inout | 0..VDDH | SPAD anode (cathode on the SPAD's own bias, VBD + 3 V) |
| VREF | in | 0..VDD | hold-off setting, declared range 0.50-1.40 V; higher VREF, shorter hold-off |
| PD | in | VDD | 1 = power-down |
| OUT | out | VDD | pad output: changes level once every three events |
| RES1, RES0 | out | VDD | divider state {Q2, Q1} for the on-chip readout (OUT = Q3) |
| VDD, VDDH, VSS | supply | | 1.8 V, 5 V, ground |

The host rebuilds the count as N = 3 E + r: E is the number of OUT
transitions from a PD release until PD next rises, r = (Q1 xor Q3) +
(Q2 xor Q3). The host stops counting and reads OUT and RES before it raises
PD (raising PD resets the divider).

## Results

The tables below are signoff's `spec/table.md` of `signoff/yamaq.toml`,
`signoff/yamaq_fe.toml`, `signoff/yamaq_bias.toml` and
`signoff/yamaq_holdoff.toml`, copied unchanged from the CI run `bash .ci/run`
on a clean clone of commit b28b74a with an empty HOME (2026-12-25, 36.3
minutes on 8 cores and 184.7 CPU-minutes, the `user` of `time bash
.ci/run`: past the 30-minute and about-180-minute aims; scratch simulations
of the charge-in-reset attempt ran beside it for a few minutes; a second
clean-clone run on 6aa22e0, which changed only docs and pending texts, with
nothing beside it, printed the same figures in 36.0 minutes and 180.9
CPU-minutes. The channel's
rows took 17.6 minutes and the planted faults 14.8; the slowest benches are
burst, function, the model bench and overstress, and the two model faults
rerun the model bench at all five corners; verdicts SIGNOFF OPEN, PASS, PASS
and PASS).
In that run every channel bench simulates the front end, the hold-off and the
bias **extracted** from their layouts (C only) and the divider as the
**routed** netlist of the stock OpenROAD flow (kit cells as transistors, the
flow's wire capacitance); signoff writes "on the schematic" because the
divider's kit cells and the bench's kit buffer are simulated from their
SPICE netlists, not from a layout of their own. The model row compares the
model, at its one simulated dead time, with that channel; the divider rows
are the RTL in Icarus and the routed divider's own timing. Rows not met
stand in `signoff/pending`, each with its reason: charge_in_reset (an
avalanche during the reset) and the overstress rows, whose limits are the
project's own (the supply maxima); the stretch row gates nothing. The
datasheet ([docs/datasheet.md](docs/datasheet.md)) gives every row at each
corner from the same run, and the dead time at each VREF setting per corner.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| whole channel with the divider: missed, extra or misplaced edges plus the reconstructed-count error | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| the same whole-channel run at every corner | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| minimum dead time, avalanche onset to anode back within 10% of the excess bias (extracted front end) | at most 4 | 3.7012 | ns | ss_hot | 1.9554 | 3.7012 | met on the schematic |
| stretch: minimum dead time at typical (extracted front end) | at most 2.5 | 2.6072 | ns | tt | 2.6072 | 2.6072 | missed on the schematic (stretch) |
| dead time at the longest VREF setting of the declared range | at least 20 | 46.763 | ns | ff_hot | 46.763 | 1544.1 | met on the schematic |
| VREF steps of the declared range at which the dead time fails to fall | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| dead-time spread at the 10 ns setting, untrimmed, from mismatch | at most 0.06 | 0.014552 |  | tt, sigma/mean of 30 samples | 0.014552 | 0.014552 | met on the schematic |
| charge per avalanche, integrated in the SPAD's avalanche branch (extracted front end) | at most 1.125 | 0.97663 | pC | ss_cold | 0.95083 | 0.97663 | met on the schematic |
| 200 photons 5 ns apart: missed plus extra divider edges plus the reconstructed-count error | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| PD release until the dead time at the 20 ns setting is within 10% of its settled value | at most 200 | 71.572 | ns | ss_cold | 26.49 | 71.572 | met on the schematic |
| power-down current from both rails together, taken from a transient | at most 2 | 1.9114 | uA | ff_hot temp=105 | 0.046975 | 1.9114 | met on the schematic |
| supply power from vdd and vddh with periodic photons at 100 Mcps, SPAD current excluded | at most 0.6 | 0.37101 | mW | tt | 0.37101 | 0.37101 | met on the schematic |
| detected count of the model against the transistor channel on one 100 Mcps Poisson arrival list | at most 3 | 1.389 | % | ss_cold | 0 | 1.389 | met on the schematic |
| self-checking divider bench around the model, with the reset test that fails on any unknown output | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| DRC, antenna and open or short violations of the routed divider | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met |
| worst setup slack over the slow and fast corners | at least 0 | 0.4122 | ns | tt | 0.4122 | 0.4122 | met |
| worst hold slack over the slow and fast corners | at least 0 | 0.226 | ns | tt | 0.226 | 0.226 | met |
| review R1: MR's turn-on, timed by MRG_LOW's fall (RST drives it before MR's gate rises, so the margin is conservative), at least 0.2 ns after the avalanche latch clears, at VREF_MAX | at least 0.2 | 0.5542 | ns | ff_cold | 0.5542 | 1.8226 | met on the schematic |
| review C2: the reset switch's gate below 0.5 V at most 0.15 ns after the anode is back at 0.3 V (a photon there avalanches through MR until then) | at most 0.15 | 0.1264 | ns | ss_hot | 0.0551 | 0.1264 | met on the schematic |
| the whole-channel function run at ss_cold with VDDH raised to 5.5 V | at least 0, at most 0 | 0 |  | ss_cold vddh=5.5 | 0 | 0 | met on the schematic |
| minimum dead time at ss_cold with VDDH raised to 5.5 V | at most 4 | 3.5635 | ns | ss_cold vddh=5.5 | 3.5635 | 3.5635 | met on the schematic |
| dead time of the avalanche that a second photon starts 0.05 ns after the first one's re-arm, at VREF_MAX, onset to the anode back within 10 % of the excess bias | at most 4 | 3.8437 | ns | ss_hot | 1.9437 | 3.8437 | met on the schematic |
| EVT rises for that second avalanche | at least 1, at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| mean onset-to-onset period under a photon every 0.2 ns at VREF_MAX (ten cycles or more) | at most 4 | 3.8839 | ns | ss_hot | 2 | 3.8839 | met on the schematic |
| EVT rises against avalanche onsets under the same light: one EVT a cycle | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| largest charge of an avalanche that a photon starts while MR pulls the anode down through 2.7 to 0.3 V (nine steps), the bench SPAD live above 5 % of its excess bias, at VREF_MAX | at most 1.125 | 2.4242 | pC | ss_hot | 1.2471 | 2.4242 | missed on the schematic |
| EVT rises other than one for the listed avalanche and one for the avalanche during its reset, over the nine steps | at least 0, at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| turn-ons of MR's gate per reset (MRG rises over RST rises), the largest over the nine steps | at most 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| highest \|Vgs\| of any g5v0d10v5 MOS over a busy run with a power-down cycle | at most 5.5 | 5.5702 | V | ff_hot | 5.5685 | 5.5702 | missed on the schematic |
| highest \|Vgd\| of any g5v0d10v5 MOS over the same run | at most 5.5 | 5.5681 | V | ff_hot | 5.5673 | 5.5681 | missed on the schematic |
| highest \|Vds\| of any g5v0d10v5 MOS over the same run | at most 5.5 | 5.5836 | V | ff_cold | 5.5702 | 5.5836 | missed on the schematic |
| highest \|Vgs\| of any 1.8 V MOS of the project's cells over the same run | at most 1.98 | 2.2454 | V | ff_cold | 2.2133 | 2.2454 | missed on the schematic |
| highest \|Vgd\| of any 1.8 V MOS of the project's cells over the same run | at most 1.98 | 2.2454 | V | ff_cold | 2.2133 | 2.2454 | missed on the schematic |
| highest \|Vds\| of any 1.8 V MOS of the project's cells over the same run | at most 1.98 | 2.2562 | V | ff_cold | 2.23 | 2.2562 | missed on the schematic |
| highest voltage of a node between two stacked MOS with a 1.8 V device on it, over the same run | at most 1.98 | 2.1175 | V | ff_hot | 2.111 | 2.1175 | missed on the schematic |
| nodes between two stacked g5v0d10v5 MOS in the netlist as simulated (their voltage row is left out while there are none) | at least 0, at most 0 | 0 |  | ff_hot | 0 | 0 | met on the schematic |
| the lesser of MR's Vgs and P5's Vsg at its highest over a run that enters power-down while MR is on and releases it three times | at most 0.5 | 0.0642 | V | ff_cold | 0.0471 | 0.0642 | met on the schematic |
| the whole-channel function run at ff_hot with VDD lowered to 1.62 V (VDDH 5.5 V) | at least 0, at most 0 | 0 |  | ff_hot vdd=1.62 | 0 | 0 | met on the schematic |

The drawn blocks alone, each extracted: the front end (`signoff/yamaq_fe.toml`,
area 837 um2), the bias (`signoff/yamaq_bias.toml`, 24.9 x 54.7 um) and the
hold-off (`signoff/yamaq_holdoff.toml`, 33.1 x 42.6 um):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| capacitance that the front end adds to the anode between 2.2 and 2.8 V (MC, MR and P5 drains and the anode route; the architecture's budget), extracted | at most 60 | 31.212 | fF | ff_hot | 30.297 | 31.212 | met |
| starving current into ISTV (held at 1.2 V) at VREF_MAX, VREF through 10 kOhm, extracted | at most 50 | 35.535 | uA | tt | 35.535 | 35.535 | met |
| the hold-off's fixed floor alone, EVT rising to DLY rising with the ramp ended inside it (architecture budget: about 1.5 ns at ss), extracted | at most 1.6 | 1.2675 | ns | ss_cold | 0.73803 | 1.2675 | met |

Key figures from the same run, all three analog blocks extracted: dead time
at VREF_MAX 2.61 ns at tt, 1.96-3.70 ns over the corners (worst at ss_hot,
against 4.0 ns); under strong light, the avalanche that a photon starts
0.05 ns after re-arm has a dead time of 1.94-3.84 ns, and a photon every
0.2 ns gives onsets every 2.00-3.88 ns, one EVT each (review E1); an
avalanche during the reset turns MR on once and is counted once, but
carries 1.25-2.42 pC against 1.125 pC (pending, review E2); the longest
setting 47 ns (ff_hot) to 1.5 us (ss_cold); spread 1.46 % sigma/mean at
VREF10 (0.70 V, 30 mismatch samples); charge 0.95-0.98 pC; the burst loses
no photon at any corner; wake-up 72 ns at ss_cold; power 0.371 mW at 100
Mcps; power-down current 1.91 uA at ff, 105 C (against 2 uA: the re-arm's
new gates, KD's and MRGN's inverters and XMNP8, took it from 1.71 uA); the
model's count within 1.4 % of the channel's at every corner.

Planted faults (`tests/faults/`, each a patch that the faults check applies
to a copy and says it is a deliberate test bug), in the same run:
reset_switch_tenth (MR a tenth as wide; dead_time_min), ring_from_q3 (the
divider's ring fed back from Q3 for not Q3; divider_bench) and, in
`signoff/yamaq_fe.toml`, anode_probe_pad (a 50 x 50 um pad on ANODE;
anode_cap) are caught; armed_from_ramp (ARMED from the ramp's end, now in
place of MRGN; model_agreement 0-1.39 %, as without it), mrg_low_wire_3p
(MRG_LOW's wire estimate 3 pF for 3 fF; caught before, no longer since EVT
arms on MR's gate: 0-1.39 %, as without it) and anode_route_wide (no longer
fits the drawn front end) are listed misses in `signoff/pending`, where
model_fault says that no planted circuit fault now moves the model's figure.

Dead time against VREF at tt (the front end, the hold-off and the bias
extracted), from the deadtime bench of the same CI run (`make sim` makes the
same plot from `signoff sim signoff/yamaq.toml deadtime --corner tt`):

![dead time against VREF](docs/deadtime_vs_vref.png)

## Front-end layout

`make layout` draws the front-end core `yamaq_fe` (yamaq_quench, yamaq_sense,
yamaq_reset) with Magic from `layout/fe.tcl`: the kit's own device generators
and guard rings, one placement line per device, straight wires (m1 stubs, m2
trunks, m3 columns), one line per net. The GDS goes to
`build/layout/yamaq_fe.gds` and is never committed. `signoff run
signoff/yamaq_fe.toml` judges it (SIGNOFF PASS): DRC clean in the kit's
KLayout deck and in Magic, LVS match (67 devices, 12 ports), C-only
extraction (141 fF of wiring), and one row on the block alone, the anode
capacitance that the front end adds (bench `benches/fe.sp`, limit 60 fF).
Drawn area 837 um2 (36.5 x 22.9 um; signoff's yamaq_fe.area_um2). For the re-arm under strong light the Schmitt has MF (1 um, gate K) right of its buffer, K runs left to it on the PMOS row's track ps2, and the K latch's inverter KD (the port K to the hold-off) stands after the latch. The schematic's ad, as, pd and ps of
every device drawn in a shared diffusion are the drawn ones (summed from the
extracted fingers). `signoff/yamaq.toml` lists yamaq_fe with this layout,
so every channel bench simulates the extracted front end (C only) with the
other blocks as schematic. Planted faults (`tests/faults/`, patches applied
to a copy, each saying it is a deliberate test bug): `reset_switch_tenth`
(MR a tenth of its width, schematic and layout alike, which LVS cannot see)
is caught by dead_time_min; `anode_route_wide` (the anode route ten times
wide) no longer fits the drawn front end and is a listed miss
(`signoff/pending`).

Figures of `benches/fe.sp` (`signoff sim signoff/yamaq_fe.toml fe --corner C`,
with `--schematic` for the schematic): the anode capacitance that the front
end adds between 2.2 and 2.8 V (anode_cap_ff), and MR's turn-on, RST through
VDD/2 to the anode through 0.3 V (mr_on_ns):

| corner | anode_cap_ff extracted | schematic | mr_on_ns extracted | schematic |
|---|---|---|---|---|
| tt | 30.77 | 21.69 | 0.712 | 0.579 |
| ss_cold | 30.35 | 21.34 | 1.031 | 0.827 |
| ff_hot | 31.27 | 22.13 | 0.567 | 0.471 |

The 1.8 V stripe is at the bottom (the VBQ sink ML and the RSTD delay's load
XMDC under the VSS tap, the NMOS row, the gate channel, the PMOS row in the VDD n-well), the 5 V stripe
at the top right (the NMOS in a p+ guard ring, the gate channel, the PMOS in
an n-well guard ring on VDDH). Along the 1.8 V stripe: the HOLD inverter, the
Schmitt, the SENSE pin MPIN with the pin's AOI21 and RST inverter, then MR's
gate logic in signal order (the NAND3 with the low-Vt XMPS and GN1's
pull-ups XMPG/XMPH, the driver, the NOR to MRG_LOW, the RSTD delay, the K
latch) and the P5 enable. In the 5 V stripe the quench's series switch MS,
a 5 V device, stands left of MC (its drain on MC's SENSE track, NL one
column down to ML), and LS_PD's keepers XMQKA/XMQKB at the right end. The
two 3.2 x 3.2 um MIMs on P5EN and P5ENB (kit generator, bottom plates on
VSS) stand left of the 5 V ring, over no device, their top plates on m4
tracks to the P5 enable. MC, two fingers of 4 um, stands over XMPS, so SENSE drops from MC's sources onto the
NAND3's input; MR, ten fingers of 4 um, stands right of MC over its driver,
so G rises in one column to MR's gates; P5 is left of MC. ANODE is on MC's
and MR's inner contacts and P5's right contact: one m2 trunk under MC and MR
(about 9 um) and one m3 column up to P5 and the port (about 9 um), 9.1 fF of
wiring. Picture from `make layout-png`:

![yamaq_fe layout](docs/yamaq_fe_layout.png)

The bias `yamaq_bias` is drawn too (`layout/bias.tcl`, 24.9 x 54.7 um) and
signed off alone by `signoff/yamaq_bias.toml` (DRC, LVS, C extraction and the
row istv_max on `benches/bias.sp`); `signoff/yamaq.toml` lists it with its
layout, so every channel run simulates it extracted. Its floor plan is in
docs/datasheet.md.

![yamaq_bias layout](docs/yamaq_bias_layout.png)

## Hold-off layout

`make layout` also draws the hold-off `yamaq_holdoff` from `layout/holdoff.tcl`
with the same primitives (`layout/draw.tcl`), folded into two 1.8 V stripes
about 32 and 26 um long with a track channel between them: stripe A (bottom) holds
the logic in signal order (PD inverter, HOLD and EVT gates, the SCH and
MRG_LOW inverters, the RST gate, the latch at its right end); stripe B,
mirrored (PMOS next to the channel, NMOS on top), holds the timer, the GOB
gate, GO, the floor's switches and detector, the ramp and the restore
Schmitt, which stands over the latch. The nets shared by the two stripes run
on eight m2 tracks in the channel. On top stand the passives, right over the
devices they serve: RPD, RT and RF as kit res_high_po_0p35 cells of eight
fingers (six in series, the two outer ones dummies tied to the guard ring),
CT, CPD, CF and CR as kit MIMs just above the resistors' ends, each right of
its node's column. The schematic gives each resistor as its six drawn
fingers in series, of the resistance of its former single body (each more
finger adds a head and 0.25 um of body, about 1 um of body in all).
`signoff/yamaq_holdoff.toml` judges it: DRC clean (the kit's KLayout deck and
Magic), LVS match, C-only extraction; drawn area 1409 um2 (33.1 x 42.6 um;
the first single stripe was 45.2 x 34.2 um). For the re-arm, the latch has XMNP8 (K, straight from VDD) at the PMOS row's right end and XMNN8 (K) as the hold stack's fourth finger, and the MRGN inverter stands in stripe B after the timer's TB inverter: MRGN reaches the GOB gate on stripe B's tracks and the EVT gate in stripe A down one column through the channel.

Folding shortened the long nets (DLY 12.7 to 9.3 fF of wire, F 6.6 to 5.3,
GOB 9.8 to 8.0, MRG_LOW 16.9 to 14.7, T 6.5 to 5.1, RMP 6.6 to 5.7), but
most of what is left is local (stubs, gate tracks, columns through a
stripe, each MIM's own strap), so the sizes now count the drawn wiring: CF
and CR are the smallest MIMs (1 x 1 um, about 3 fF each; F and RMP carry
about 5-6 fF of wire besides), RF is six fingers of 8 um (about 51 kOhm),
and the drivers of the drawn loads are wider (the GOB stack 1.26 um, the
charge switch XMPF 2 um, the floor detector 0.84 / 1.68 um, the restore
Schmitt's low-Vt pull-up 1.9 / 0.35 um, the latch's set stack 3 um). The schematic alone is
therefore faster than the drawing; the block's row is judged extracted
(bench `benches/holdoff.sp`: EVT to DLY with a strong sink on ISTV, limit
1.6 ns; extracted from the CI run of 56bd176, schematic from `signoff sim
signoff/yamaq_holdoff.toml holdoff --corner tt,ss_cold,ff_hot --schematic`
on the same tree):

| corner | floor_ns extracted | schematic | ramp_ns extracted (sink at 0.65 V) | schematic |
|---|---|---|---|---|
| tt | 0.899 | 0.494 | 8.96 | 6.05 |
| ss_cold | 1.280 | 0.710 | 24.11 | 16.25 |
| ff_hot | 0.747 | 0.394 | 5.15 | 3.49 |

`signoff/yamaq.toml` lists the hold-off with its layout, so every channel
run simulates it extracted. The first drawing ended the hold-off at
VREF_MAX, ss, on the starved ramp's tail: the restore Schmitt's pull-up was
three PMOS in series (FDB's and two on RMP) with a PMOS feedback, it tripped
with RMP near 0.4 V, and DLY rose slowly into its drawn wire (4.44 ns at
ss_cold against 4.0, docs/failures.md 75, 76). Now the Schmitt's pull-up is
one low-Vt PMOS on RMP (1.9 / 0.35 um) under a regular-Vt header on GOB
that stops its leakage in power-down, the floor's detector joins the
Schmitt in a NAND2 (DLY = dlyi and FD, FD = not FDB), and DLY has its own
driver, its PMOS high-Vt for the power-down current (docs/failures.md 77,
78). With all three blocks extracted the channel's dead time at VREF_MAX
is 2.56 ns at tt and 3.63 ns at ss_hot, its worst corner (3.50 ns at
ss_cold, against 4.44 ns with the first drawing; CI run of 56bd176). The
drawn wire on the ramp lengthens the 10 ns setting; with the new Schmitt
VREF10 is 0.70 V (9.89 ns at tt, benches/vref.inc).
Picture from `make layout-png`:

![yamaq_holdoff layout](docs/yamaq_holdoff_layout.png)

## Crossings and mismatch (run once, outside CI)

`make crossings` runs the benches function, deadtime and avalanche, one sim at
a time, at the six crossings that the specification's ranges allow and the
locked corners do not reach (`benches/crossings.toml`, which includes
`signoff/yamaq.toml` and adds the corners), and `benches/crossings_table.py`
writes [docs/crossings.md](docs/crossings.md). The run of 2026-12-24 22:57
UTC on commit 6bedfcf (the front end, the hold-off and the bias extracted,
divider routed): every figure meets its row, with VDDH 4.5 and 5.5 V; the
dead time at VREF_MAX is at most 3.27 ns (x_ss_cold_rlow), charge
0.92-0.97 pC. The crossing x_ff_cold_lowv (ff, -40 C, VDD 1.62 V) was added
for a find of an earlier run with the hold-off and bias schematic, four
SENSE excursions 4-10 mV past VDD + 0.1 V in the function bench; with the
blocks drawn it gives no error. The phantom event found once at ff, 105 C,
VDD 1.62 V, VDDH 5.5 V (docs/failures.md 58) stays fixed and is kept as the
project row function_arm_cross. `make crossings` has not been rerun on the
hold-off's new re-arm (KD, MRGN) of this issue. `make mismatch` (2026-12-25
04:39 UTC on f6e6a66 with the Schmitt's block bench given its new K pin:
the circuit of b28b74a) takes 30 fixed-seed mismatch samples of the breakdown bench at ss_cold
and ss_hot and of the Schmitt's DC thresholds at the five corners, and
`benches/mismatch_table.py` writes [docs/mismatch.md](docs/mismatch.md): the
dead time at VREF_MAX is 3.57 ns on the mean and 3.66 ns at worst at
ss_cold, 3.70 and 3.78 ns at ss_hot, all 60 samples within 4.0 ns, the
quench margin at least 1.75 ns and the reset path opens at most 0.130 ns
after re-arm; VT+ goes past its 0.9 V budget in 18 of 30 samples at ss_cold
(0.922 V; 0.901 V nominal, docs/failures.md 46, 89). Neither target is part of `make test` or CI; `make tables-test` runs the
table scripts' own tests (`benches/test_once_tables.py`), first of both.

## Commands

    make sim      # the whole channel at typical: dead time against VREF, docs/deadtime_vs_vref.png
    make blocks   # the block bench of yamaq_sense (Schmitt DC thresholds) at typical (outside CI)
    make layout   # the drawn blocks' GDS, build/layout/yamaq_fe.gds, yamaq_bias.gds and yamaq_holdoff.gds (Magic, layout/fe.tcl, bias.tcl, holdoff.tcl)
    make layout-png  # docs/yamaq_fe_layout.png, yamaq_bias_layout.png and yamaq_holdoff_layout.png from those GDS (KLayout, layout/png.py)
    make flow     # the divider through the stock OpenROAD flow, its routed netlist as SPICE (build/flow/)
    make datasheet RUN="..."  # docs/datasheet.md's tables and plots from the sign-off run in build/
    make test     # photon lists checked, pytest, signoff run on every configuration, signoff/pending
    make crossings  # once, outside CI: function, deadtime, avalanche at the five crossings, docs/crossings.md
    make mismatch   # once, outside CI: 30 mismatch samples (breakdown at ss_cold and ss_hot, Schmitt thresholds), docs/mismatch.md
    make model-rate2  # once, outside CI: the model bench at tt with its second list (200 Mcps, lambda tau about 2)
    bash .ci/run  # what CI runs: checks the tools, then make test

The first of `make sim` and `make test` makes `build/venv` (python3 -m venv;
pip installs numpy, scipy, matplotlib and pytest) and leaves a stamp,
`build/venv/made`, so that it is made once; `make clean` removes it with the
rest of `build/`. Every recipe runs with `build/venv/bin` first on PATH, so
the benches' `post` scripts run from the venv too, and with pip's and
matplotlib's caches under `build/`, so the project's own recipes write
nothing under HOME; the tools they call do (a CI run with an empty HOME left
KLayout's empty configuration folders in .klayout, Yosys's command history
in .local/state/yosys and a .rustup/settings.toml), and CI needs none of it
beforehand. To run one bench by hand once the venv is made:

    PATH=$PWD/build/venv/bin:$PATH signoff sim signoff/yamaq.toml burst --corner tt

The project needs the tool `signoff` (the sign-off; `signoff help`), ngspice,
Magic, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts (`$FLOW_HOME`) and
Yosys, python3 with its venv module and access to the Python package index,
the SKY130 kit under `$PDK_ROOT`, and for the picture a Python with the
klayout module (`$PYTHON_EXE`). Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off; `SIGNOFF OPEN` means every failure stands in
`signoff/pending`, which `make test` prints.

## Files

| path | what |
|---|---|
| cells/ | the leaves yamaq_quench, yamaq_sense, yamaq_holdoff, yamaq_reset, yamaq_bias; the levels yamaq_fe, yamaq |
| rtl/, tb/ | the divider yamaq_div3 in SystemVerilog; its self-checking Icarus bench and runner (tb/run.sh, bench divider_rtl) |
| flow/ | the divider through the kit's stock OpenROAD flow (config.mk, constraint.sdc, run.sh; bench divider_flow) and the routed netlist to SPICE (v2spice.py) |
| model/ | the channel's model (yamaq_model.py) and its agreement bench against the transistors (agreement.py, bench model) |
| benches/ | the channel benches (plain ngspice decks), their measurement scripts, the once-run configuration crossings.toml and its table scripts |
| benches/blocks/ | the block bench of yamaq_sense and its runner run.sh |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| docs/ | datasheet (its tables and plots written by datasheet.py), failures, review record, crossings and mismatch tables, plots |
| layout/ | the Magic scripts of the front end and the hold-off, their primitives and the picture script |
| tests/ | pytest of the measurement, photon, overstress and model scripts and of the divider bench's runner; the photon lists (cases/); the planted faults (faults/) |

Not simulated and not claimed: afterpulsing, timing jitter, device noise
(ngspice's devices are silent in transient). Later work: a four-by-four
pixel cluster sharing one bias cell.
