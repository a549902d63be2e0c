YAMAQ burst bench: 200 photons 5 ns apart at VREF_MAX
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
* 200 photons every 5 ns, 250-1245 ns, once the bias has settled from the release
.include tests/cases/burst_photons.inc
VREFS vrefs 0 {vref_max}
VPHR phr 0 0
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
* trtol 1: at ngspice's default (7) the bench SPAD's latch chattered at a
* quench at ff_hot (a second onset with no photon, docs/failures.md 69)
.option trtol=1
* the largest step is 0.2 ns, as in the function bench
.control
save v(lat) v(xdut.evt) v(res0) v(res1) v(out) v(pd) v(xdut.xfe.sense) v(anode)
tran 10p 1265n 0 0.2n
set wr_singlescale
set wr_vecnames
wrdata burst.txt v(lat) v(xdut.evt) v(res0) v(res1) v(out) v(pd) v(xdut.xfe.sense) v(anode)
.endc
.end
