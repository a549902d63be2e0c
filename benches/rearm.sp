YAMAQ re-arm bench: a second photon 0.05 ns after the first avalanche's re-arm, at VREF_MAX
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
.include benches/rearm.inc
VREFS vrefs 0 {vref_max}
VPHL phl 0 pwl(0 0 240n 0 240.02n 1 240.07n 1 240.09n 0)
* the trigger fires 5 ps after DR (benches/rearm.inc): the photon at 0.05 ns
VDR dr 0 0.045
* EN opens 1.5 ns after the listed photon (its avalanche has cleared by then
* at every corner) and shuts for good once the second avalanche has begun
* (DONE latches on the SPAD's latch), so that the re-arm source fires once
VENW enw 0 pwl(0 0 241.5n 0 241.6n 1)
CDONE done 0 1f
BDONE 0 done I = 1f/20p*(v(enw)*max(sg((v(lat) - 0.5)/0.02), sg((v(done) - 0.3)/0.005))*(1 - v(done)) - (1 - v(enw))*v(done))
BEN en 0 V = v(enw)*(1 - sg((v(done) - 0.5)/0.02))
* breakpoints every 5 ps from 241.5 to 246 ns, where the re-arm falls at
* every corner, so that the photon lands 0.05 ns after it to the step
VBRK brk 0 pulse(0 1 241.5n 1p 1p 3p 10p 450)
RBRK brk 0 1meg
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
.option trtol=1
.control
save v(anode) v(lat) v(xdut.evt)
stop when time > 250n when v(anode) < 0.2
tran 10p 265n 0 0.2n
let h = @vdd[dc]/2
* a failed meas keeps its old value: each starts at an impossible -1
let ton1 = -1
let tre1 = -1
let ton2 = -1
let tre2 = -1
let tend = -1
meas tran ton1 when v(lat)=0.5 rise=1
meas tran tre1 when v(anode)=0.3 fall=1 from=240.2n
meas tran ton2 when v(lat)=0.5 rise=2
meas tran tre2 when v(anode)=0.3 fall=2 from=240.2n
let ok = 1
if ton1 < 239n or ton1 > 241n or tre1 < ton1 or ton2 < tre1 or ton2 > tre1 + 0.2n or tre2 < ton2
  let ok = 0
  echo "rearm: no first avalanche, no re-arm, no second avalanche within 0.2 ns of it, or no second re-arm (ton1 $&ton1, tre1 $&tre1, ton2 $&ton2, tre2 $&tre2)"
end
* EVT rises from the second onset to the end of the run: one for the second avalanche
let nevt = 0
if ok = 1
  let k = 1
  while k <= 6
    let tk = -1
    meas tran tk when v(xdut.evt)=$&h rise=$&k from=$&ton2
    if tk > ton2
      let nevt = k
    else
      let k = 6
    end
    let k = k + 1
  end
end
if ok = 1
  let dt = (tre2 - ton2)*1e9
  let dl = (ton2 - tre1)*1e9
  echo "onset_after_rearm_ns = $&dl"
  echo "dt_ns = $&dt"
  echo "evts = $&nevt"
else
  echo "rearm: a measure failed (see above); no figure printed"
end
.endc
.end
