YAMAQ hold-off bench: the floor and the starved ramp of yamaq_holdoff alone
VDD vdd 0 {vdd}
EHALF vhalf 0 vdd 0 0.5
* SCH up at 3 ns through a kit inverter (the sense Schmitt's buffer stands in)
VSCHB schb 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
XSI schb 0 0 vdd vdd sch sky130_fd_sc_hd__inv_2
* MRG_LOW: MR on until 1 ns (latch cleared, RST low, as after a reset), then armed
VARM arm 0 pwl(0 0 1n 0 1.05n {vdd})
VOFF off 0 0
* floor instance
XF sch arm off vdd off istvf evtf dlyf rstf holdf vdd 0 yamaq_holdoff
* ISTV sink: the bias cell's starving size (6/5 um), fixed gate, no degeneration;
* 1.4 V, over 100 uA: the ramp ends inside the floor, so EVT to DLY is the floor
XMSF istvf gf 0 0 sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
VGF gf 0 1.4
* loads as in the channel: on EVT the divider and its wire, on RST the reset
* block's gates
CEVTF evtf 0 10f
CRSTF rstf 0 5f
CHOLDF holdf 0 3f
* ramp instance, its sink current through VIR
XR sch arm off vdd off istvr evtr dlyr rstr holdr vdd 0 yamaq_holdoff
VIR istvr istvs 0
* 0.65 V, a few uA: the ramp ends long after the floor, so EVT to DLY is the ramp
XMSR istvs gr 0 0 sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
VGR gr 0 0.65
CEVTR evtr 0 10f
CRSTR rstr 0 5f
CHOLDR holdr 0 3f
.control
save v(evtf) v(dlyf) v(evtr) v(dlyr) v(vhalf) i(vir) v(xr.rmp)
tran 2p 200n
* a failed meas keeps the value its vector had: each starts at an impossible -1
let tef = -1
let tdf = -1
let ter = -1
let tdr = -1
let trt = -1
meas tran tef when v(evtf)=v(vhalf) rise=1
meas tran tdf when v(dlyf)=v(vhalf) rise=1
meas tran ter when v(evtr)=v(vhalf) rise=1
meas tran tdr when v(dlyr)=v(vhalf) rise=1
if tef > 0 and tdf > tef
  let fl = (tdf - tef) * 1e9
  echo "floor_ns = $&fl"
else
  echo "holdoff: the floor instance gave no EVT and DLY rise (tef $&tef, tdf $&tdf); no floor_ns"
end
if ter > 0 and tdr > ter
  let rp = (tdr - ter) * 1e9
  echo "ramp_ns = $&rp"
  meas tran isink avg i(vir) from=$&ter to=$&tdr
  let qr = isink * (tdr - ter) * 1e15
  echo "ramp_fc = $&qr"
else
  echo "holdoff: the ramp instance gave no EVT and DLY rise (ter $&ter, tdr $&tdr); no ramp_ns"
end
.endc
.end
