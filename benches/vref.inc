* Declared VREF settings of YAMAQ (volts at the VREF pin).
* vref_min, vref_max: the declared range; vref10: the 10 ns setting, chosen
* for a 10.0 ns mean dead time at tt with the front end's schematic (spread
* bench); with the front end extracted it gives a 10.35 ns mean (spread
* bench, CI run on commit 61066d4).
.param vref_min=0.50 vref10=0.71 vref_max=1.40
* the same values as sources, so that a .control block can read them with
* @vrefmin[dc] and @vrefmax[dc] before any analysis
VREFMIN nvrefmin 0 {vref_min}
VREFMAX nvrefmax 0 {vref_max}
RREFMIN nvrefmin 0 1g
RREFMAX nvrefmax 0 1g
