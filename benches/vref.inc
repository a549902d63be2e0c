* Declared VREF settings of YAMAQ (volts at the VREF pin).
* vref_min, vref_max: the declared range; vref10: the 10 ns setting at tt,
* on a 10 mV grid. It was 0.71 V (10.0 ns with every block schematic, 10.38 ns
* with the front end drawn); with the hold-off and the bias drawn too, the
* drawn wire on the ramp's nodes lengthens the starved ramp and 0.71 V gives
* 11.67 ns, so it moved to 0.73 V: 10.24 ns, nominal, all three blocks
* extracted (`signoff sim signoff/yamaq.toml spread --corner tt --samples 0
* --at vref10=0.71,0.72,0.73,0.74`: 11.67, 10.89, 10.24, 9.59 ns).
.param vref_min=0.50 vref10=0.73 vref_max=1.40
* the same values as sources, so that a .control block can read them with
* @vrefmin[dc] and @vrefmax[dc] before any analysis
VREFMIN nvrefmin 0 {vref_min}
VREFMAX nvrefmax 0 {vref_max}
RREFMIN nvrefmin 0 1g
RREFMAX nvrefmax 0 1g
