* Common bench drive of the YAMAQ macro (not part of the IP):
* supplies, PD through a kit buffer (sky130_fd_sc_hd__buf_2 on its own bench
* supply) from a 100 ps PWL edge source VPDI defined by the deck, VREF from the
* deck's source VREFS through 10 kOhm, the bench SPAD on ANODE with the deck's
* photons: PH = max(PHL, PHR), PHL the deck's listed photons (a list from
* tests/cases/), PHR the re-arm-relative source of benches/rearm.inc or 0 V;
* and the loads: OUT 200 fF, RES 20 fF each.
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VDDB vddb 0 {vdd}
XPDB pdi 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2
RREF vrefs vref 10k
* enl = 0 masks the listed photons (a deck that also fires photons of its own)
.param enl=1
BPH ph 0 V = max(v(phl)*{enl}, v(phr))
* spad_live: the fraction of the excess bias above which the bench SPAD fires
* (benches/spad.inc); 0.9 but in the charge-in-reset bench
.param spad_live=0.9
XSP anode ph lat qc spad live={spad_live}
XDUT anode vref pd out res1 res0 vdd vddh 0 yamaq
COUT out 0 200f
CR1 res1 0 20f
CR0 res0 0 20f
