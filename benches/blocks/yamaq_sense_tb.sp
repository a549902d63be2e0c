yamaq_sense block bench: Schmitt thresholds from a slow DC ramp
.include cells/yamaq_sense.spice
VDD vdd 0 {vdd}
VIN in 0 pwl(0 0 10n {vdd} 20n 0)
* K high: MR not latched off, the Schmitt free (MF off)
X1 in vdd sch vdd 0 yamaq_sense
CL sch 0 15f
.tran 5p 20n
.control
run
meas tran vtp find v(in) when v(sch)=0.9 rise=1
meas tran vtm find v(in) when v(sch)=0.9 fall=1
echo "vtp = $&vtp"
echo "vtm = $&vtm"
.endc
.end
