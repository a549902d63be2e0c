YAMAQ function bench: the whole channel doing its job
* Whole channel (yamaq: first-cut transistors, divider in kit cells) with the
* bench SPAD, one transient of 2.45 us at the corner:
*   0-5 ns      PD = 1 (latches start defined); release, arming cycle at VREF_MAX
*   15-700 ns   VREF_MIN, 6 photons 120 ns apart
*   700-850 ns  VREF10, 6 photons 20 ns apart
*   850-930 ns  VREF_MAX, 6 photons 8 ns apart
*   930-1122 ns VREF_MAX, re-arm race (R2): a photon 0, 0.1, ... 1.5 ns after
*               each re-arm (anode back at 0.3 V), the delay stepping every 12 ns
*   1130-1345   VREF10, 20 periodic photons at 100 Mcps from 1150 ns
*   1345 ns     PD entered from activity (R6), held 1 us, released at 2345 ns
*   2340 ns     VREF back to VREF_MAX, so that the run ends quiet at every corner
*   2345.5-2351 the re-arm source again with no delay: a photon as the arming
*               cycle after the release re-arms the anode (then as each of its
*               own resets re-arms, until 2351 ns; one to three at the corners)
*   2380-2420   3 photons at VREF_MAX, counted from the release
* Photon list: tests/cases/function_photons.inc (benches/photons.py).
* benches/measure.py counts as errors: missed or extra EVT rises against the
* avalanches, missed, extra or double divider edges, a wrong rebuilt count per
* window between PD release and PD rise (read before PD rises), a lock-up,
* SENSE above VDD + 0.1 V (R5) and EVT low under 0.6 ns or high under 0.4 ns.
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/rearm.inc
.include benches/vref.inc
.include tests/cases/function_photons.inc
VREFS vrefs 0 pwl(0 {vref_max} 15n {vref_max} 15.1n {vref_min} 700n {vref_min} 700.1n {vref10}
+ 850n {vref10} 850.1n {vref_max} 1130n {vref_max} 1130.1n {vref10} 2340n {vref10} 2340.1n {vref_max})
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 1345n 0 1345.1n {vdd} 2345n {vdd} 2345.1n 0)
VEN en 0 pwl(0 0 930n 0 930.1n 1 1122n 1 1122.1n 0 2345.5n 0 2345.6n 1 2351n 1 2351.1n 0)
VDR dr 0 pwl(0 0 930.0n 0 930.1n 0.0 942.0n 0.0 942.1n 0.1 954.0n 0.1 954.1n 0.2 966.0n 0.2 966.1n 0.3 978.0n 0.3 978.1n 0.4 990.0n 0.4 990.1n 0.5 1002.0n 0.5 1002.1n 0.6 1014.0n 0.6 1014.1n 0.7 1026.0n 0.7 1026.1n 0.8 1038.0n 0.8 1038.1n 0.9 1050.0n 0.9 1050.1n 1.0 1062.0n 1.0 1062.1n 1.1 1074.0n 1.1 1074.1n 1.2 1086.0n 1.2 1086.1n 1.3 1098.0n 1.3 1098.1n 1.4 1110.0n 1.4 1110.1n 1.5 1122.0n 1.5 2340n 1.5 2340.1n 0)
.option trtol=1
* the largest step is 0.2 ns: with 1 ns steps a divider flip-flop was once
* seen to flip while its clock stood still (docs/failures.md)
.control
save v(lat) v(xdut.evt) v(res0) v(res1) v(out) v(pd) v(xdut.xfe.sense) v(anode)
tran 10p 2450n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata function.txt v(lat) v(xdut.evt) v(res0) v(res1) v(out) v(pd) v(xdut.xfe.sense) v(anode)
.endc
.end
