yamaq_holdoff block bench
* Bench-only stand-ins (not IP): SCH from an ideal anode emulation (photon PWL
* pulses set it, MR resets it 0.3 ns after MRG_LOW falls unless a photon is
* present) with about 100 ps edges through 1 kOhm; PD from a PWL with 100 ps
* edges through 1 kOhm; the reset block as a behavioural delay (MRG_LOW falls
* 0.35 ns after RST rises, rises 0.2 ns after RST falls); the bias cell's
* starving NMOS as a tanh current sink (off in PD) with 15 fF.
* Cases: (1) PD start, ramp node .ic = icr, release at 2 ns, one arming cycle;
* (2) events at I_STV 200u, 40u, 5u, 0.5u; (3) photon during reset (run A);
* (4) PD entered during a floor, leakage at the end (run A).
.include cells/yamaq_holdoff.spice

.param istv=40u icr=1.8
.param t1=10n tper=10n t3=110n tpde=120.6n
.param tph=0.3n tph3=5n
.param tmf=0.35n tmr=0.2n tano=0.3n

VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}

* power-down: 1 at the start, released at 2 ns, entered again at tpde
VPD pds 0 PWL(0 {vdd} 2n {vdd} 2.1n 0 {tpde} 0 {tpde+0.1n} {vdd})
RPD pds pd 1k
* photons: periodic short pulses, plus one long pulse (photon during reset)
VPH ph 0 PULSE(0 {vdd} {t1} 100p 100p {tph} {tper})
VPH3 ph3 0 PULSE(0 {vdd} {t3} 100p 100p {tph3} 1)

* anode state an: set by a photon or PD, reset by y (MR on for 0.3 ns)
Ban 0 an I = 1m*(min(0.5*(1+tanh((v(ph)-{vdd/2})/0.03))+0.5*(1+tanh((v(ph3)-{vdd/2})/0.03))+0.5*(1+tanh((v(pds)-{vdd/2})/0.03)),1)*({vdd}-v(an)) - 0.5*(1+tanh((v(y)-{vdd/2})/0.03))*(1-min(0.5*(1+tanh((v(ph)-{vdd/2})/0.03))+0.5*(1+tanh((v(ph3)-{vdd/2})/0.03))+0.5*(1+tanh((v(pds)-{vdd/2})/0.03)),1))*v(an))
Can an 0 45f
Ran an 0 1G
Bsch schs 0 V = v(an)
Rsch schs sch 1k
* y: linear ramp from MRG_LOW's fall, crosses VDD/2 after tan (less the an and RC delays)
By 0 y I = 10f*{vdd/2}/{tano-0.033n}*(1-0.5*(1+tanh((v(mrg)-{vdd/2})/0.03)))*0.5*(1-tanh((v(y)-{0.8*vdd})/0.02)) - 1m*0.5*(1+tanh((v(mrg)-{vdd/2})/0.03))*v(y)
Cy y 0 10f
Ry y 0 1G

* reset block: x1 times RST high, x2 times RST low, m is the MRG_LOW state
Bx1 0 x1 I = 10f*{vdd/2}/{tmf-0.019n}*0.5*(1+tanh((v(rst)-{vdd/2})/0.03))*0.5*(1-tanh((v(x1)-{0.8*vdd})/0.02)) - 1m*(1-0.5*(1+tanh((v(rst)-{vdd/2})/0.03)))*v(x1)
Cx1 x1 0 10f
Rx1 x1 0 1G
Bx2 0 x2 I = 10f*{vdd/2}/{tmr-0.019n}*(1-0.5*(1+tanh((v(rst)-{vdd/2})/0.03)))*0.5*(1-tanh((v(x2)-{0.8*vdd})/0.02)) - 1m*0.5*(1+tanh((v(rst)-{vdd/2})/0.03))*v(x2)
Cx2 x2 0 10f
Rx2 x2 0 1G
Bm 0 m I = 1m*(0.5*(1+tanh((v(x2)-{vdd/2})/0.03))*({vdd}-v(m)) - 0.5*(1+tanh((v(x1)-{vdd/2})/0.03))*v(m))
Cm m 0 20f
Rm m 0 1G
Bmrg mrgs 0 V = v(m)
Rmrg mrgs mrg 1k

* bias cell starving NMOS: I_STV, off in PD, 15 fF drain
VISTV istv istvs 0
BSTV istvs 0 I = {istv}*tanh(max(v(istvs),0)/0.1)*(1-0.5*(1+tanh((v(pds)-{vdd/2})/0.03)))
CSTV istv 0 15f

X1 sch mrg pd istv evt dly rst hold vdd 0 yamaq_holdoff
CEVT evt 0 10f
CRST rst 0 8f
CHOLD hold 0 3f

.ic v(x1.rmp)={icr}
.save v(vdd) v(sch) v(mrg) v(pd) v(evt) v(dly) v(rst) v(hold) v(istv) v(x1.rmp) v(x1.f) v(x1.t) i(vdd) i(vistv)
.tran 5p 130.6n 0 20p

.control
set evtlo = 999
set evthi = 999
set pdrst = 0

* ============ run A: I_STV 40u, ramp .ic 1.8 V: cases 1, 2, 3, 4, currents
run
let vh = 0.5*v(vdd)[0]
* --- normal event at t1 = 10 ns
let tE = -1
let tD = -1
let tR = -1
let tEf = -1
let tDf = -1
let tM = -1
let tS = -1
let tRf = -1
let tMr = -1
meas tran tE when v(evt)=$&vh rise=1 td=9.9n
meas tran tD when v(dly)=$&vh rise=1 td=9.9n
meas tran tR when v(rst)=$&vh rise=1 td=9.9n
meas tran tEf when v(evt)=$&vh fall=1 td=9.9n
meas tran tM when v(mrg)=$&vh fall=1 td=9.9n
meas tran tS when v(sch)=$&vh fall=1 td=9.9n
meas tran tRf when v(rst)=$&vh fall=1 td=9.9n
if tR > 0
  meas tran tDf when v(dly)=$&vh fall=1 td=$&tR
end
if tRf > 0
  meas tran tMr when v(mrg)=$&vh rise=1 td=$&tRf
end
if tE > 0 & tD > tE
  let x = (tD-tE)*1e9
else
  let x = 999
end
set dly40 = "$&x"
echo "dly40_ns = $&x"
if tD > 0 & tR > tD
  let x = (tR-tD)*1e9
else
  let x = 999
end
echo "dly_to_rst_ns = $&x"
* signed: negative when EVT falls before RST rises (both from latch node N)
if tR > 0 & tEf > 0
  let x = (tEf-tR)*1e9
else
  let x = 999
end
echo "rst_to_evt_fall_ns = $&x"
if tR > 0 & tDf > tR
  let x = (tDf-tR)*1e9
else
  let x = 999
end
echo "dly_clear_ns = $&x"
if tS > 0 & tRf > tS
  let x = (tRf-tS)*1e9
else
  let x = 999
end
echo "sch_to_rst_fall_ns = $&x"
if tR > 0 & tM > tR
  let x = (tM-tR)*1e9
else
  let x = 999
end
echo "emu_mrg_fall_ns = $&x"
if tRf > 0 & tMr > tRf
  let x = (tMr-tRf)*1e9
else
  let x = 999
end
echo "emu_mrg_rise_ns = $&x"
if tM > 0 & tS > tM
  let x = (tS-tM)*1e9
else
  let x = 999
end
echo "emu_sch_fall_ns = $&x"
* --- case 3: photon during reset, event at t3 = 110 ns
let tR3 = -1
let tM3 = -1
let tR3f = -1
let tE3b = -1
let tR3b = -1
let tS3f = -1
let s3 = -1
meas tran tR3 when v(rst)=$&vh rise=1 td=109.9n
meas tran tM3 when v(mrg)=$&vh fall=1 td=109.9n
meas tran tR3f when v(rst)=$&vh fall=1 td=109.9n
if tR3f > 0
  meas tran s3 find v(sch) at=$&tR3f
  meas tran tE3b when v(evt)=$&vh rise=1 td=$&tR3f
end
if tE3b > 0
  meas tran tR3b when v(rst)=$&vh rise=1 td=$&tE3b
end
if tR3b > 0
  meas tran tS3f when v(sch)=$&vh fall=1 td=$&tR3b
end
if tM3 > tR3 & tR3f > tM3 & s3 > vh
  let x = (tR3f-tM3)*1e9
else
  let x = 999
end
echo "rst_width_timer_ns = $&x"
if tE3b > tR3f & tR3b > tE3b & tS3f > tR3b & tS3f < 120.6n
  let x = 1
else
  let x = 0
end
echo "photon_relock_ok = $&x"
* --- case 1: arming cycle after PD release (PD 50 % at 2.05 ns)
let ta1 = -1
let ta2 = -1
meas tran ta1 when v(rst)=$&vh rise=1 td=2.0n
meas tran ta2 when v(rst)=$&vh rise=2 td=2.0n
if ta1 > 2.05n
  let x = (ta1-2.05n)*1e9
else
  let x = -999
end
echo "arm_rst_ns_ic18 = $&x"
if ta1 > 0 & ta2 > 9.9n
  let x = 1
else
  let x = 0
end
echo "arm_single_ic18 = $&x"
* --- RST while PD (before release, and from 0.1 ns after PD entry)
let r1 = 9
let r2 = 9
meas tran r1 max v(rst) from=0 to=2.05n
meas tran r2 max v(rst) from=120.75n to=130.6n
let x = r1
if r2 > x
  let x = r2
end
set pdrst = "$&x"
* --- currents: 10 events in 100 ns (100 per us), and leakage at the end in PD
let iv = 1
let is = 1
meas tran iv avg i(vdd) from=9n to=109n
meas tran is avg i(vistv) from=9n to=109n
if iv < 0
  let x = (-iv-is)*1e6
else
  let x = 999
end
echo "i_vdd_ua = $&x"
echo "i_stv_mean_ua = $&is"
let ip = 1
meas tran ip avg i(vdd) from=128.6n to=130.6n
if ip < 0
  let x = -ip*1e6
else
  let x = 999
end
echo "pd_i_ua = $&x"
* --- EVT low/high intervals (EVT starts high in PD: fall k, rise k, fall k+1)
let k = 1
repeat 40
  let tf = -1
  let tr = -1
  let tf2 = -1
  meas tran tf when v(evt)=$&vh fall=$&k td=2.0n
  if tf < 0
    break
  end
  meas tran tr when v(evt)=$&vh rise=$&k td=2.0n
  if tr < 0
    break
  end
  let x = (tr-tf)*1e9
  if x < $evtlo
    set evtlo = "$&x"
  end
  let k = k + 1
  meas tran tf2 when v(evt)=$&vh fall=$&k td=2.0n
  if tf2 > tr
    let x = (tf2-tr)*1e9
    if x < $evthi
      set evthi = "$&x"
    end
  end
end
echo "evt_edges_runA = $&k"

* ============ run B
alterparam istv=200u
alterparam t3=1
alterparam tpde=30.6n
reset
tran 5p 40.6n 0 20p
let vh = 0.5*v(vdd)[0]
let tE = -1
let tD = -1
meas tran tE when v(evt)=$&vh rise=1 td=9.9n
meas tran tD when v(dly)=$&vh rise=1 td=9.9n
if tE > 0 & tD > tE
  let x = (tD-tE)*1e9
else
  let x = 999
end
set floor = "$&x"
echo "floor_ns = $&x"
let ta1 = -1
let ta2 = -1
meas tran ta1 when v(rst)=$&vh rise=1 td=2.0n
meas tran ta2 when v(rst)=$&vh rise=2 td=2.0n
if ta1 > 2.05n
  let x = (ta1-2.05n)*1e9
else
  let x = -999
end
echo "arm_rst_ns_b200u = $&x"
if ta1 > 0 & ta2 > 9.9n
  let x = 1
else
  let x = 0
end
echo "arm_single_b200u = $&x"
let r1 = 9
let r2 = 9
meas tran r1 max v(rst) from=0 to=2.05n
meas tran r2 max v(rst) from=30.75n to=40.6n
let x = r1
if r2 > x
  let x = r2
end
if x > $pdrst
  set pdrst = "$&x"
end
* --- EVT low/high intervals (EVT starts high in PD: fall k, rise k, fall k+1)
let k = 1
repeat 40
  let tf = -1
  let tr = -1
  let tf2 = -1
  meas tran tf when v(evt)=$&vh fall=$&k td=2.0n
  if tf < 0
    break
  end
  meas tran tr when v(evt)=$&vh rise=$&k td=2.0n
  if tr < 0
    break
  end
  let x = (tr-tf)*1e9
  if x < $evtlo
    set evtlo = "$&x"
  end
  let k = k + 1
  meas tran tf2 when v(evt)=$&vh fall=$&k td=2.0n
  if tf2 > tr
    let x = (tf2-tr)*1e9
    if x < $evthi
      set evthi = "$&x"
    end
  end
end
echo "evt_edges_B = $&k"

* ============ run C
alterparam istv=5u
reset
tran 5p 40.6n 0 20p
let vh = 0.5*v(vdd)[0]
let tE = -1
let tD = -1
meas tran tE when v(evt)=$&vh rise=1 td=9.9n
meas tran tD when v(dly)=$&vh rise=1 td=9.9n
if tE > 0 & tD > tE
  let x = (tD-tE)*1e9
else
  let x = 999
end
set dly5 = "$&x"
echo "dly5_ns = $&x"
let ta1 = -1
let ta2 = -1
meas tran ta1 when v(rst)=$&vh rise=1 td=2.0n
meas tran ta2 when v(rst)=$&vh rise=2 td=2.0n
if ta1 > 2.05n
  let x = (ta1-2.05n)*1e9
else
  let x = -999
end
echo "arm_rst_ns_c5u = $&x"
if ta1 > 0 & ta2 > 9.9n
  let x = 1
else
  let x = 0
end
echo "arm_single_c5u = $&x"
let r1 = 9
let r2 = 9
meas tran r1 max v(rst) from=0 to=2.05n
meas tran r2 max v(rst) from=30.75n to=40.6n
let x = r1
if r2 > x
  let x = r2
end
if x > $pdrst
  set pdrst = "$&x"
end
* --- EVT low/high intervals (EVT starts high in PD: fall k, rise k, fall k+1)
let k = 1
repeat 40
  let tf = -1
  let tr = -1
  let tf2 = -1
  meas tran tf when v(evt)=$&vh fall=$&k td=2.0n
  if tf < 0
    break
  end
  meas tran tr when v(evt)=$&vh rise=$&k td=2.0n
  if tr < 0
    break
  end
  let x = (tr-tf)*1e9
  if x < $evtlo
    set evtlo = "$&x"
  end
  let k = k + 1
  meas tran tf2 when v(evt)=$&vh fall=$&k td=2.0n
  if tf2 > tr
    let x = (tf2-tr)*1e9
    if x < $evthi
      set evthi = "$&x"
    end
  end
end
echo "evt_edges_C = $&k"

* ============ run D
alterparam istv=0.5u
alterparam t1=70n
alterparam tper=70n
alterparam tpde=140.6n
reset
tran 5p 150.6n 0 20p
let vh = 0.5*v(vdd)[0]
let tE = -1
let tD = -1
meas tran tE when v(evt)=$&vh rise=1 td=69.9n
meas tran tD when v(dly)=$&vh rise=1 td=69.9n
if tE > 0 & tD > tE
  let x = (tD-tE)*1e9
else
  let x = 999
end
set dly05 = "$&x"
echo "dly05_ns = $&x"
let ta1 = -1
let ta2 = -1
meas tran ta1 when v(rst)=$&vh rise=1 td=2.0n
meas tran ta2 when v(rst)=$&vh rise=2 td=2.0n
if ta1 > 2.05n
  let x = (ta1-2.05n)*1e9
else
  let x = -999
end
echo "arm_rst_ns_d05u = $&x"
if ta1 > 0 & ta2 > 44.9n
  let x = 1
else
  let x = 0
end
echo "arm_single_d05u = $&x"
let r1 = 9
let r2 = 9
meas tran r1 max v(rst) from=0 to=2.05n
meas tran r2 max v(rst) from=140.75n to=150.6n
let x = r1
if r2 > x
  let x = r2
end
if x > $pdrst
  set pdrst = "$&x"
end
* --- EVT low/high intervals (EVT starts high in PD: fall k, rise k, fall k+1)
let k = 1
repeat 40
  let tf = -1
  let tr = -1
  let tf2 = -1
  meas tran tf when v(evt)=$&vh fall=$&k td=2.0n
  if tf < 0
    break
  end
  meas tran tr when v(evt)=$&vh rise=$&k td=2.0n
  if tr < 0
    break
  end
  let x = (tr-tf)*1e9
  if x < $evtlo
    set evtlo = "$&x"
  end
  let k = k + 1
  meas tran tf2 when v(evt)=$&vh fall=$&k td=2.0n
  if tf2 > tr
    let x = (tf2-tr)*1e9
    if x < $evthi
      set evthi = "$&x"
    end
  end
end
echo "evt_edges_D = $&k"

* ============ run E
alterparam istv=40u
alterparam t1=10n
alterparam tper=10n
alterparam icr=0
alterparam tpde=30.6n
reset
tran 5p 40.6n 0 20p
let vh = 0.5*v(vdd)[0]
let ta1 = -1
let ta2 = -1
meas tran ta1 when v(rst)=$&vh rise=1 td=2.0n
meas tran ta2 when v(rst)=$&vh rise=2 td=2.0n
if ta1 > 2.05n
  let x = (ta1-2.05n)*1e9
else
  let x = -999
end
echo "arm_rst_ns_ic0 = $&x"
if ta1 > 0 & ta2 > 9.9n
  let x = 1
else
  let x = 0
end
echo "arm_single_ic0 = $&x"
let r1 = 9
let r2 = 9
meas tran r1 max v(rst) from=0 to=2.05n
meas tran r2 max v(rst) from=30.75n to=40.6n
let x = r1
if r2 > x
  let x = r2
end
if x > $pdrst
  set pdrst = "$&x"
end
* --- EVT low/high intervals (EVT starts high in PD: fall k, rise k, fall k+1)
let k = 1
repeat 40
  let tf = -1
  let tr = -1
  let tf2 = -1
  meas tran tf when v(evt)=$&vh fall=$&k td=2.0n
  if tf < 0
    break
  end
  meas tran tr when v(evt)=$&vh rise=$&k td=2.0n
  if tr < 0
    break
  end
  let x = (tr-tf)*1e9
  if x < $evtlo
    set evtlo = "$&x"
  end
  let k = k + 1
  meas tran tf2 when v(evt)=$&vh fall=$&k td=2.0n
  if tf2 > tr
    let x = (tf2-tr)*1e9
    if x < $evthi
      set evthi = "$&x"
    end
  end
end
echo "evt_edges_E = $&k"

* ============ run F
alterparam icr=0.9
reset
tran 5p 40.6n 0 20p
let vh = 0.5*v(vdd)[0]
let ta1 = -1
let ta2 = -1
meas tran ta1 when v(rst)=$&vh rise=1 td=2.0n
meas tran ta2 when v(rst)=$&vh rise=2 td=2.0n
if ta1 > 2.05n
  let x = (ta1-2.05n)*1e9
else
  let x = -999
end
echo "arm_rst_ns_ic09 = $&x"
if ta1 > 0 & ta2 > 9.9n
  let x = 1
else
  let x = 0
end
echo "arm_single_ic09 = $&x"
let r1 = 9
let r2 = 9
meas tran r1 max v(rst) from=0 to=2.05n
meas tran r2 max v(rst) from=30.75n to=40.6n
let x = r1
if r2 > x
  let x = r2
end
if x > $pdrst
  set pdrst = "$&x"
end
* --- EVT low/high intervals (EVT starts high in PD: fall k, rise k, fall k+1)
let k = 1
repeat 40
  let tf = -1
  let tr = -1
  let tf2 = -1
  meas tran tf when v(evt)=$&vh fall=$&k td=2.0n
  if tf < 0
    break
  end
  meas tran tr when v(evt)=$&vh rise=$&k td=2.0n
  if tr < 0
    break
  end
  let x = (tr-tf)*1e9
  if x < $evtlo
    set evtlo = "$&x"
  end
  let k = k + 1
  meas tran tf2 when v(evt)=$&vh fall=$&k td=2.0n
  if tf2 > tr
    let x = (tf2-tr)*1e9
    if x < $evthi
      set evthi = "$&x"
    end
  end
end
echo "evt_edges_F = $&k"

* ============ summary
let x = $floor
echo "floor_ns = $&x"
let x = $dly40 - $floor
echo "ramp40_ns = $&x"
let x = $dly5 - $floor
echo "ramp5_ns = $&x"
let x = $dly05 - $floor
echo "ramp05_ns = $&x"
echo "evt_low_min_ns = $evtlo"
echo "evt_high_min_ns = $evthi"
echo "pd_rst_max_v = $pdrst"
.endc
.end
