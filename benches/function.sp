YAMAQ function bench: the whole channel doing its job
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/rearm.inc
.include benches/vref.inc
.include tests/cases/function_photons.inc
* VREF back to VREF_MAX at 2340 ns, so that the run ends quiet at every corner
VREFS vrefs 0 pwl(0 {vref_max} 15n {vref_max} 15.1n {vref_min} 700n {vref_min} 700.1n {vref10}
+ 850n {vref10} 850.1n {vref_max} 1130n {vref_max} 1130.1n {vref10} 2340n {vref10} 2340.1n {vref_max})
* PD = 1 until 5 ns (latches start defined), entered from activity (R6) at 1345 ns
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0 1345n 0 1345.1n {vdd} 2345n {vdd} 2345.1n 0)
* re-arm race (R2, benches/rearm.inc: DR in volts = ns after each re-arm); again
* at 2345.5-2351 ns with no delay, on the arming cycle after the PD release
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
