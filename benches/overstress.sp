YAMAQ overstress bench: terminal-pair voltages of every device over a busy run
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/rearm.inc
.include benches/vref.inc
* VREF_MIN, the longest hold-off, from 230 ns to 700 ns
VREFS vrefs 0 pwl(0 {vref_max} 230n {vref_max} 230.1n {vref_min} 700n {vref_min} 700.1n {vref_max})
* PD entered at 520 ns, inside the hold-off of the 490 ns photon; released at
* 720 ns (anode at VDDH, P5 letting go, VCAS and VBQ waking)
VPDW pdw 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 520n 0 520.1n {vdd} 720n {vdd} 720.1n 0)
* PDL: set (1 V) by MR's gate rising after 910.5 ns, cleared at 950 ns
CPDL pdl 0 10f
BPDL 0 pdl I = 1m*sg((v(xdut.mrg) - 0.5*{vdd})/0.02)*sg((time - 910.5n)/10p)*(1.05 - v(pdl))*(1 - sg((time - 950n)/10p))
+ - 1m*sg((time - 950n)/10p)*v(pdl)
BPDI pdi 0 V = max(v(pdw), {vdd}*min(max(v(pdl), 0), 1))
* listed photons: 1 V pulses, 20 ps edges and 50 ps flat (the pulse of
* benches/photons.py); 30-125 ns every 5 ns, 250 and 490 ns, 740-785 ns every 5 ns,
* 910, 970 and 975 ns
VPHL phl 0 pwl(0 0
+ 30.000n 0 30.020n 1 30.070n 1 30.090n 0
+ 35.000n 0 35.020n 1 35.070n 1 35.090n 0
+ 40.000n 0 40.020n 1 40.070n 1 40.090n 0
+ 45.000n 0 45.020n 1 45.070n 1 45.090n 0
+ 50.000n 0 50.020n 1 50.070n 1 50.090n 0
+ 55.000n 0 55.020n 1 55.070n 1 55.090n 0
+ 60.000n 0 60.020n 1 60.070n 1 60.090n 0
+ 65.000n 0 65.020n 1 65.070n 1 65.090n 0
+ 70.000n 0 70.020n 1 70.070n 1 70.090n 0
+ 75.000n 0 75.020n 1 75.070n 1 75.090n 0
+ 80.000n 0 80.020n 1 80.070n 1 80.090n 0
+ 85.000n 0 85.020n 1 85.070n 1 85.090n 0
+ 90.000n 0 90.020n 1 90.070n 1 90.090n 0
+ 95.000n 0 95.020n 1 95.070n 1 95.090n 0
+ 100.000n 0 100.020n 1 100.070n 1 100.090n 0
+ 105.000n 0 105.020n 1 105.070n 1 105.090n 0
+ 110.000n 0 110.020n 1 110.070n 1 110.090n 0
+ 115.000n 0 115.020n 1 115.070n 1 115.090n 0
+ 120.000n 0 120.020n 1 120.070n 1 120.090n 0
+ 125.000n 0 125.020n 1 125.070n 1 125.090n 0
+ 250.000n 0 250.020n 1 250.070n 1 250.090n 0
+ 490.000n 0 490.020n 1 490.070n 1 490.090n 0
+ 740.000n 0 740.020n 1 740.070n 1 740.090n 0
+ 745.000n 0 745.020n 1 745.070n 1 745.090n 0
+ 750.000n 0 750.020n 1 750.070n 1 750.090n 0
+ 755.000n 0 755.020n 1 755.070n 1 755.090n 0
+ 760.000n 0 760.020n 1 760.070n 1 760.090n 0
+ 765.000n 0 765.020n 1 765.070n 1 765.090n 0
+ 770.000n 0 770.020n 1 770.070n 1 770.090n 0
+ 775.000n 0 775.020n 1 775.070n 1 775.090n 0
+ 780.000n 0 780.020n 1 780.070n 1 780.090n 0
+ 785.000n 0 785.020n 1 785.070n 1 785.090n 0
+ 910.000n 0 910.020n 1 910.070n 1 910.090n 0
+ 970.000n 0 970.020n 1 970.070n 1 970.090n 0
+ 975.000n 0 975.020n 1 975.070n 1 975.090n 0)
* re-arm-relative photons (benches/rearm.inc): EN and the delay DR in volts = ns
VEN en 0 pwl(0 0 130n 0 130.1n 1 230n 1 230.1n 0 800n 0 800.1n 1 900n 1 900.1n 0)
VDR dr 0 pwl(0 0 150n 0 150.1n 0.1 170n 0.1 170.1n 0.2 190n 0.2 190.1n 0.5 210n 0.5 210.1n 1.0
+ 230n 1.0 230.1n 0)
.option trtol=1
* the largest step is 0.2 ns, as in the function bench (a divider flip-flop
* once flipped with its clock still at 1 ns steps, docs/failures.md)
.control
* save all: the devices' nets come from the netlist as simulated, which only
* benches/overstress.py parses; the raw file keeps every accepted time point
set filetype=binary
save all
tran 10p 1000n 0 0.2n
write overstress.raw
echo "overstress: waveforms written to overstress.raw; figures from benches/overstress.py"
.endc
.end
