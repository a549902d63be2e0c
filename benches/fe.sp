YAMAQ front-end bench: the anode's capacitance from the front end, MR's turn-on
.include cells/yamaq_quench.spice
.include cells/yamaq_sense.spice
.include cells/yamaq_reset.spice
.include benches/spad.inc
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
* ideal reference currents at the bias cell's tt values: this bench judges the
* front end, not the bias cell's spread
* VBQ leg: the diode of yamaq_bias (0.42/1), fed 3.5 uA
IBQ vdd vbq 3.5u
XMQD vbq vbq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VCAS leg: the replica diode of yamaq_bias (20/0.5 g5v0d10v5) on VDD, fed
* 1.9 uA from VDDH, with its 5 x 5 um MIM
ICAS vddh vcas 1.9u
XMRP vcas vcas vdd 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCVC vcas 0 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
* logic: PD low, HOLD up at 2 ns, RST high until 0.5 ns and up again at 20 ns
* through a kit inverter
VPD pd 0 0
* HOLD up: ML off, the anode floats as in a hold-off
VHOLD hold 0 pwl(0 0 2n 0 2.1n {vdd})
* RST high at the start, as in the channel: without it the DC solution at ff_hot
* had the SENSE pin holding itself on and the anode at 1.96 V through MC
VRSTB rstb 0 pwl(0 0 0.5n 0 0.6n {vdd} 20n {vdd} 20.1n 0)
XRI rstb 0 0 vdd vdd rst sky130_fd_sc_hd__inv_2
* VDD/2, the level at which RST's rise is timed
EHALF vhalf 0 vdd 0 0.5
* the anode: bench SPAD, no photon, and the charging step
VPH ph 0 0
XSP anode ph lat qc spad
VWIN win 0 pwl(0 0 5n 0 5.05n 1 18n 1 18.05n 0)
* 100 uA, letting go near 3.3 V (fully on to 3.0 V): both anodes pass 2.8 V
* whatever the front end adds, and stop short of VDDH
BAN 0 anode I = 100u * v(win) * sg((3.3 - v(anode)) / 0.02)
XDUT anode rst pd hold vbq vcas sch mrg_low mrg k vdd vddh 0 yamaq_fe
* loads as in the channel: on SCH the hold-off's inputs, on MRG_LOW and MRG the
* hold-off's timer and the wire
CSCH sch 0 15f
CMRGL mrg_low 0 10f
CMRG mrg 0 6f
CK k 0 5f
* the twin SPAD alone
* the twin gives the SPAD's own share, so that no SPAD value is written twice
XSP2 anode2 ph lat2 qc2 spad
BAN2 0 anode2 I = 100u * v(win) * sg((3.3 - v(anode2)) / 0.02)
* nothing else holds its anode at DC: start it at 0 V as the front end does
.ic v(anode2)=0
.control
save v(anode) v(anode2) v(rst) v(vhalf)
tran 5p 30n
* a failed meas keeps the value its vector had: each starts at an impossible
* -1 (times here are never negative) and is tested below
let ta1 = -1
let ta2 = -1
let tb1 = -1
let tb2 = -1
let trst = -1
let tan = -1
* 2.2-2.8 V: SENSE has stopped near VDD there, so MC adds only its drain
meas tran ta1 when v(anode)=2.2 rise=1
meas tran ta2 when v(anode)=2.8 rise=1
meas tran tb1 when v(anode2)=2.2 rise=1
meas tran tb2 when v(anode2)=2.8 rise=1
meas tran trst when v(rst)=v(vhalf) rise=1
meas tran tan when v(anode)=0.3 fall=1
* the source is 100 uA between 2.2 and 2.8 V (BAN, BAN2)
if ta1 > 0 and ta2 > ta1 and tb1 > 0 and tb2 > tb1
  let cfe = 100e-6 * ((ta2 - ta1) - (tb2 - tb1)) / 0.6 * 1e15
  echo "anode_cap_ff = $&cfe"
else
  echo "fe: an anode did not rise through 2.2 and 2.8 V (ta1 $&ta1, ta2 $&ta2, tb1 $&tb1, tb2 $&tb2); no anode_cap_ff"
end
if trst > 0 and tan > trst
  let ton = (tan - trst) * 1e9
  echo "mr_on_ns = $&ton"
else
  echo "fe: the anode did not fall through 0.3 V after RST rose (trst $&trst, tan $&tan); no mr_on_ns"
end
.endc
.end
