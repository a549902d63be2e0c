YAMAQ saturation bench: a photon every 0.2 ns at VREF_MAX
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
VREFS vrefs 0 {vref_max}
* 200 photons, one every 0.2 ns from 240 to 280 ns: ten cycles or more at
* every corner (dead time 1.9-3.7 ns at VREF_MAX)
* (the pulse's edges are breakpoints: the run steps at least every 50 ps there)
VPHL phl 0 pulse(0 1 240n 20p 20p 50p 200p 200)
VPHR phr 0 0
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
.option trtol=1
.control
save v(anode) v(lat) v(xdut.evt)
tran 10p 290n 0 0.2n
let h = @vdd[dc]/2
* onsets (latch rises) and EVT rises from 239 ns on; each next rise's measure
* fails once there is none (the bench's may_fail)
let non = 0
let k = 1
while k <= 40
  let tk = -1
  meas tran tk when v(lat)=0.5 rise=$&k from=239n
  if tk > 239n
    let non = k
    if k = 1
      let tfirst = tk
    end
    let tlast = tk
  else
    let k = 40
  end
  let k = k + 1
end
let nevt = 0
let k = 1
while k <= 40
  let tk = -1
  meas tran tk when v(xdut.evt)=$&h rise=$&k from=239n
  if tk > 239n
    let nevt = k
  else
    let k = 40
  end
  let k = k + 1
end
* the cycles judged: onsets while photons still come (to 280 ns)
if non >= 7
  let per = (tlast - tfirst)/(non - 1)*1e9
  let err = abs(nevt - non)
  echo "onsets = $&non"
  echo "evts = $&nevt"
  echo "period_ns = $&per"
  echo "evt_errors = $&err"
else
  echo "saturation: fewer than seven onsets ($&non); no figure printed"
end
.endc
.end
