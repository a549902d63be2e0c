YAMAQ hold-off bench: the floor and the starved ramp of yamaq_holdoff alone
* yamaq_holdoff (drawn: signoff/yamaq_holdoff.toml) twice, MRG and PD low,
* MRG_LOW low until 1 ns (MR on: the latch starts cleared, RST low, as after
* a reset) and high from then on (armed), with its loads in the channel: 10 fF on EVT
* (the divider and its wire), 5 fF on RST (the reset block's gates), 3 fF on
* HOLD. SCH rises at 3 ns through a kit inverter (the sense Schmitt's buffer
* stands in for it). Each ISTV is sunk by a kit nfet_01v8 of the bias cell's
* starving size (6 / 5 um) at a fixed gate voltage, with no degeneration:
*   XF: gate at 1.4 V, over 100 uA: the ramp ends well inside the floor, so
*       EVT to DLY is the floor (floor_ns)
*   XR: gate at 0.65 V, a few uA: the ramp ends long after the floor, so EVT
*       to DLY is the ramp (ramp_ns); its sink current, read at ISTV's trip,
*       gives the charge the ramp removes (ramp_fc = ramp_ns x I)
* Times from EVT through VDD/2 to DLY through VDD/2, in ns.
VDD vdd 0 {vdd}
EHALF vhalf 0 vdd 0 0.5
VSCHB schb 0 pwl(0 {vdd} 3n {vdd} 3.05n 0)
XSI schb 0 0 vdd vdd sch sky130_fd_sc_hd__inv_2
VARM arm 0 pwl(0 0 1n 0 1.05n {vdd})
VOFF off 0 0
* floor instance
XF sch arm off off istvf evtf dlyf rstf holdf vdd 0 yamaq_holdoff
XMSF istvf gf 0 0 sky130_fd_pr__nfet_01v8 w=6 l=5 ad=1.74 as=1.74 pd=12.58 ps=12.58
VGF gf 0 1.4
CEVTF evtf 0 10f
CRSTF rstf 0 5f
CHOLDF holdf 0 3f
* ramp instance, its sink current through VIR
XR sch arm off off istvr evtr dlyr rstr holdr vdd 0 yamaq_holdoff
VIR istvr istvs 0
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
