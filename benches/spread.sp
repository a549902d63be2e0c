YAMAQ spread bench: one photon at VREF10
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
VREFS vrefs 0 pwl(0 {vref_max} 15n {vref_max} 15.1n {vref10})
* the photon at 240 ns, once the bias has settled from the release
VPHL phl 0 pwl(0 0 240n 0 240.02n 1 240.07n 1 240.09n 0)
VPHR phr 0 0
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
.option trtol=1
.control
save v(anode) v(lat)
* to 280 ns: the row is taken at tt, where the dead time at VREF10 is 10-11 ns;
* a sample whose anode is not back by then prints no figure and voids the run
tran 10p 280n 0 1n
* a failed meas keeps the value its vector had: both start at an impossible -1
let ton = -1
let tre = -1
meas tran ton when v(lat)=0.5 rise=1
meas tran tre when v(anode)=0.3 fall=1 from=241n
if ton > 239n and ton < 241n and tre > ton
  let dt = (tre - ton)*1e9
  echo "dt_ns = $&dt"
else
  echo "spread: no onset at 240 ns or no re-arm (ton $&ton, tre $&tre); no figure printed"
end
.endc
.end
