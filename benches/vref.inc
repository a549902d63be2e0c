* Declared VREF settings of YAMAQ (volts at the VREF pin).
* vref_min, vref_max: the declared range; vref10: the 10 ns setting at tt,
* on a 10 mV grid. With the restore Schmitt's pull-up one low-Vt PMOS (its
* trip up near VDD - |Vtp|, so the ramp removes less charge) it is 0.70 V:
* 9.89 ns, nominal, the front end, the hold-off and the bias extracted
* (`signoff sim signoff/yamaq.toml spread --corner tt --samples 0
* --at vref10=0.69,0.70,0.71,0.72` on the tree of 6bedfcf: 10.69, 9.89, 9.25,
* 8.65 ns). It was 0.71 V with every block schematic and 0.73 V with the
* first drawn hold-off.
.param vref_min=0.50 vref10=0.70 vref_max=1.40
* the same values as sources, so that a .control block can read them with
* @vrefmin[dc] and @vrefmax[dc] before any analysis
VREFMIN nvrefmin 0 {vref_min}
VREFMAX nvrefmax 0 {vref_max}
RREFMIN nvrefmin 0 1g
RREFMAX nvrefmax 0 1g
