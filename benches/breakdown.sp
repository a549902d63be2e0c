YAMAQ breakdown bench: each step of one avalanche's dead time at VREF_MAX
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
VREFS vrefs 0 {vref_max}
* the photon at 240 ns, once the bias has settled from the release
VPHL phl 0 pwl(0 0 240n 0 240.02n 1 240.07n 1 240.09n 0)
VPHR phr 0 0
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
.option trtol=1
.control
save v(anode) v(lat) v(xdut.sch) v(xdut.evt) v(xdut.dly) v(xdut.rst) v(xdut.mrg_low) v(xdut.mrg)
tran 10p 260n 0 0.2n
let h = @vdd[dc]/2
* each measure starts from a value that the checks below reject
let ton = 0
let tsch = 0
let tevt = 0
let tdly = 0
let trst = 0
let tmr = 0
let tre = 0
let tclr = 0
let toff = 0
let trstf = 0
meas tran ton when v(lat)=0.5 rise=1
meas tran tsch when v(xdut.sch)=$&h rise=1 from=239n
meas tran tevt when v(xdut.evt)=$&h rise=1 from=239n
meas tran tdly when v(xdut.dly)=$&h rise=1 from=239n
meas tran trst when v(xdut.rst)=$&h rise=1 from=239n
* "MR on" is MRG_LOW's fall, which RST drives before MR's gate rises (rst_mr_ns)
meas tran tmr when v(xdut.mrg_low)=$&h fall=1 from=239n
* re-armed: the anode back at 0.3 V, within 10 % of the excess bias
meas tran tre when v(anode)=0.3 fall=1 from=241n
meas tran tclr when v(lat)=0.5 fall=1 from=239n
* MR off: its gate MRG below 0.5 V, under the g5v0d10v5 threshold at every corner
meas tran toff when v(xdut.mrg)=0.5 fall=1 from=241n
meas tran trstf when v(xdut.rst)=$&h fall=1 from=239n
let ok = 1
if ton < 239n or ton > 241n
  let ok = 0
end
if tsch < ton or tevt < tsch or tdly < tevt or trst < tdly or tmr < trst or tre < tmr
  let ok = 0
end
if tclr < ton or toff < ton or trstf < trst
  let ok = 0
end
if ok = 1
  let x = (tsch - ton)*1e9
  echo "onset_sch_ns = $&x"
  let x = (tevt - tsch)*1e9
  echo "sch_evt_ns = $&x"
  let x = (tdly - tevt)*1e9
  echo "evt_dly_ns = $&x"
  let x = (trst - tdly)*1e9
  echo "dly_rst_ns = $&x"
  let x = (tmr - trst)*1e9
  echo "rst_mr_ns = $&x"
  let x = (tre - tmr)*1e9
  echo "mr_rearm_ns = $&x"
  let x = (tre - ton)*1e9
  echo "dead_ns = $&x"
  let x = (tclr - ton)*1e9
  echo "clear_ns = $&x"
  let x = (tmr - tclr)*1e9
  echo "margin_ns = $&x"
  let x = (toff - tre)*1e9
  echo "off_ns = $&x"
  let x = (trstf - trst)*1e9
  echo "rst_width_ns = $&x"
else
  echo "breakdown: a step was not measured (no event, or out of order); no figure printed"
end
.endc
.end
