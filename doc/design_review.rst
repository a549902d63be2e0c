Design review: second reading of the plan
=========================================

Cases from a second reading of the plan that held against it, each in brief,
with what the first cut does about it. The table with the benches and rows
that show each one is ``docs/review.md``.

1. **Level shifters at their worst crossing.** The plan moved VDD and VDDH
   together, so the shifters were never run at 1.62 V with VDDH at 5.5 V,
   where the input NMOS has least overdrive against the most strongly driven
   cross-coupled PMOS. The reset block is sized there (block bench: RST to MR
   on 0.60 ns at ss_cold, 1.62/5.5 V, budget 0.8 ns; block bench
   benches/blocks/yamaq_reset_tb.sp, schematic), and the project keeps
   ss_cold with VDDH 5.5 V as two rows, function_cross_ls and
   dead_time_cross_ls.

2. **RST ending before MR is on.** A fixed-width RST that starts at DLY can end
   before the slow shifter turns MR on, re-arming with the anode still high.
   RST now holds until MRG_LOW has fallen (MR conducting), then clears on SCH
   falling or on a fixed width counted from that fall; ARMED returns only on
   MRG_LOW's next rise.

3. **Ramp node floating in power-down.** With RST forced low and the starving
   leg open, nothing set the ramp capacitor in power-down. The floor and the
   ramp are now held cleared while PD = 1, and the powerdown bench starts the
   ramp node at 0, 0.9 and 1.8 V.

4. **An OUT edge on entering power-down.** PD resets the divider, which can
   move OUT; counting every OUT transition "since release" then counts it. E
   is now the OUT transitions from a PD release until PD next rises, the host
   reads OUT and RES before raising PD, and the function bench's count is read
   just before PD rises.

5. **An avalanche during reset.** A photon just after the anode crosses 0.3 V,
   while MR is still on, lets the SPAD conduct into MR. The avalanche bench now
   adds such a photon 0 to 0.5 ns after re-arm and reports the largest charge:
   2.67 pC at tt and 4.08 pC at ss_hot against 1.125 pC (signoff run of
   `.ci/run`, schematic). This case is still open and listed in
   ``signoff/pending``.
