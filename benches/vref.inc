* Declared VREF settings of YAMAQ (volts at the VREF pin).
* vref_min, vref_max: the declared range; vref10: the setting that gives a
* 10 ns dead time at tt (schematic, deadtime/spread benches).
.param vref_min=0.50 vref10=0.71 vref_max=1.40
* the same values as sources, so that a .control block can read them with
* @vrefmin[dc] and @vrefmax[dc] before any analysis
VREFMIN nvrefmin 0 {vref_min}
VREFMAX nvrefmax 0 {vref_max}
RREFMIN nvrefmin 0 1g
RREFMAX nvrefmax 0 1g
