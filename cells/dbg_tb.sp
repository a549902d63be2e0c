yamaq_reset block bench
* Sequence (ns): PD = 1 from 0 (defined start, P5 clamps the anode), PD = 0 at 5,
* bench restore of the anode to 3.0 V (ideal switch, bench only), RST pulse 1 at 10
* (timing, Ron, MRG_LOW), anode capacitance step 0.3 -> 3.0 V at 13 with MR and
* P5 off, RST pulse 2 at 17 (energy from VDDH), RST pulse 3 at 23 with PD = 1
* entered at its falling edge (break-before-make, P5 charge time), then power-down
* leakage from the end of the transient.
.include cells/yamaq_reset.spice

VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}

* inputs: 100 ps edges through 1 kOhm into about 5 fF
VRSTS rsts 0 PWL(0 0 10n 0 10.1n {vdd} 10.6n {vdd} 10.7n 0 17n 0 17.1n {vdd} 17.6n {vdd} 17.7n 0
+ 23n 0 23.1n {vdd} 23.6n {vdd} 23.7n 0)
RRST rsts rst 1k
CRST rst 0 5f
VPDS pds 0 PWL(0 {vdd} 5n {vdd} 5.1n 0 23.6n 0 23.7n {vdd})
RPD pds pd 1k
CPD pd 0 5f

* anode: SPAD 120 + 130 fF plus the sense side, started at 3.0 V
CAN anode 0 285f
.ic v(anode)=3.0
* bench-only anode restore (stands in for the avalanche that lifts the anode):
* an ideal switch to VR, closed 5.5-9 ns, 12-16 ns, 20.5-22.5 ns only
VR vr 0 PWL(0 3.0 12n 3.0 12.01n 0.3 13n 0.3 13.1n 3.0)
SR anode vr swc 0 swr
VSWC swc 0 PWL(0 0 5.5n 0 5.51n 1 9n 1 9.01n 0 12n 0 12.01n 1 16n 1 16.01n 0
+ 20.5n 0 20.51n 1 22.5n 1 22.51n 0)
.model swr sw vt=0.5 vh=0.05 ron=100 roff=1e13

* MRG_LOW load: 1.8 V logic inputs
CML mrg_low 0 5f

X1 rst pd anode mrg_low vdd vddh 0 yamaq_reset

.tran 2p 75n 0 5p
.save all
+ i(vdd) i(vddh) i(vr)

.control
run
wrdata dbg.txt v(rst) v(x1.enb) v(x1.en) v(x1.la) v(x1.lb) v(x1.kb) v(x1.mrg) v(anode) v(x1.sn) v(mrg_low) i(vddh)
let vh = v(vddh)[0]
let vl = v(vdd)[0]
let vmid = vl/2
let fail = -999

* RST rise (50 %) to MR on: anode falls through 2.7 V (pulse 1)
let tr = fail
meas tran tr trig v(rst) val=$&vmid rise=1 targ v(anode) val=2.7 fall=1 td=9.9n
if tr > 0
  let rst_to_mr_ns = tr*1e9
else
  let rst_to_mr_ns = fail
end
echo "rst_to_mr_ns = $&rst_to_mr_ns"

* Ron from the anode's fall 2.7 -> 0.3 V through 285 fF + the block's own anode cap
let tf = fail
meas tran tf trig v(anode) val=2.7 fall=1 td=9.9n targ v(anode) val=0.3 fall=1 td=9.9n

* anode capacitance: charge from VR for the 0.3 -> 3.0 V step, MR and P5 off
let qa = fail
meas tran qa integ i(vr) from=12.95n to=15.9n
let anode_cap_ff = (-qa/2.7 - 285e-15)*1e15
if qa = fail
  let anode_cap_ff = fail
end
if tf > 0
  let ron_ohm = tf/((285e-15 + anode_cap_ff*1e-15)*ln(9))
else
  let ron_ohm = fail
end
echo "ron_ohm = $&ron_ohm"

* RST fall (50 %) to MR gate below 0.5 V
let toff = fail
meas tran toff trig v(rst) val=$&vmid fall=1 td=9.9n targ v(x1.mrg) val=0.5 fall=1 td=10.5n
if toff > 0
  let mr_off_ns = toff*1e9
else
  let mr_off_ns = fail
end
echo "mr_off_ns = $&mr_off_ns"

* MRG_LOW falls after MR gate rises through 1 V; rises after it falls through 0.7 V
let tmf = fail
meas tran tmf trig v(x1.mrg) val=1.0 rise=1 td=9.9n targ v(mrg_low) val=$&vmid fall=1 td=9.9n
if tmf = fail
  let mrg_low_fall_ns = fail
else
  let mrg_low_fall_ns = tmf*1e9
end
echo "mrg_low_fall_ns = $&mrg_low_fall_ns"
let tmr = fail
meas tran tmr trig v(x1.mrg) val=0.7 fall=1 td=10.5n targ v(mrg_low) val=$&vmid rise=1 td=10.5n
if tmr = fail
  let mrg_low_rise_ns = fail
else
  let mrg_low_rise_ns = tmr*1e9
end
echo "mrg_low_rise_ns = $&mrg_low_rise_ns"

echo "anode_cap_ff = $&anode_cap_ff"

* energy from VDDH over reset pulse 2 (anode switch open, P5 off)
let eh = fail
let pvh = -v(vddh)*i(vddh)
meas tran eh integ pvh from=16.5n to=20.4n
if eh = fail
  let e_vddh_pj = fail
else
  let e_vddh_pj = eh*1e12
end
echo "e_vddh_pj = $&e_vddh_pj"

* PD release (50 %) to P5 gate above VDDH - 0.5 V
let lvl5 = vh-0.5
let tp5 = fail
meas tran tp5 trig v(pd) val=$&vmid fall=1 targ v(x1.p5g) val=$&lvl5 rise=1 td=4.9n
if tp5 > 0
  let p5_off_ns = tp5*1e9
else
  let p5_off_ns = fail
end
echo "p5_off_ns = $&p5_off_ns"

* break-before-make: time with MR on (gate > 0.7 V) and P5 on (gate < VDDH - 0.8 V)
let lvl8 = vh-0.8
let both = (v(x1.mrg) gt 0.7) * (v(x1.p5g) lt lvl8)
let ov = fail
meas tran ov integ both from=0 to=75n
if ov = fail
  let bbm_overlap_ns = fail
else
  let bbm_overlap_ns = ov*1e9
end
echo "bbm_overlap_ns = $&bbm_overlap_ns"
* margins: MR gate when P5 turns on (PD entry), P5 gate when MR gate rises (pulse 1)
let tp5on = fail
meas tran tp5on when v(x1.p5g)=$&lvl8 fall=1 td=23n
let bbm_mrg_at_p5on_v = fail
if tp5on > 0
  meas tran bbm_mrg_at_p5on_v find v(x1.mrg) at=$&tp5on
end
echo "bbm_mrg_at_p5on_v = $&bbm_mrg_at_p5on_v"
let dpdmr = fail
meas tran dpdmr trig v(pd) val=$&vmid rise=1 targ v(x1.p5g) val=$&lvl8 fall=1 td=23n
if dpdmr = fail
  let pd_to_p5on_ns = fail
else
  let pd_to_p5on_ns = dpdmr*1e9
end
echo "pd_to_p5on_ns = $&pd_to_p5on_ns"

* P5 charges the anode from about 0 V to VDDH - 0.3 V after PD entry
let lvl3 = vh-0.3
let tch = fail
meas tran tch trig v(pd) val=$&vmid rise=1 targ v(anode) val=$&lvl3 rise=1 td=23.5n
if tch = fail
  let p5_charge_ns = fail
else
  let p5_charge_ns = tch*1e9
end
echo "p5_charge_ns = $&p5_charge_ns"
let anode_min = fail
meas tran anode_min min v(anode) from=23.5n to=25n
echo "anode_start_pd_v = $&anode_min"

* power-down current from VDD and VDDH, end of the transient (anode at VDDH)
let itot = -(i(vdd)+i(vddh))
let ipd = fail
meas tran ipd avg itot from=70n to=75n
if ipd = fail
  let pd_i_ua = fail
else
  let pd_i_ua = ipd*1e6
end
echo "pd_i_ua = $&pd_i_ua"

* device stress: MR gate and P5 gate extremes (g5v0d10v5 |Vgs| <= 5.5 V)
let gmax = fail
meas tran gmax max v(x1.mrg) from=0 to=75n
echo "mrg_max_v = $&gmax"
let snmax = fail
meas tran snmax max v(x1.sn) from=0 to=75n
echo "sn_max_v = $&snmax"
.endc
.end
