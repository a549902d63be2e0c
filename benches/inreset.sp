YAMAQ charge-in-reset bench: an avalanche while MR pulls the anode down, at VREF_MAX
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
VREFS vrefs 0 {vref_max}
* nine pairs 20 ns apart from 240 ns: a listed photon, then a second photon
* as the reset of that avalanche pulls the anode down through VX, stepped
* 2.7, 2.4, 2.1, 1.8, 1.45, 1.2, 0.9, 0.6, 0.3 V (5 ns before each pair)
VPHL phl 0 pulse(0 1 240n 20p 20p 50p 20n 9)
VVX vx 0 pwl(0 2.7 255n 2.7 255.1n 2.4 275n 2.4 275.1n 2.1 295n 2.1 295.1n 1.8
+ 315n 1.8 315.1n 1.45 335n 1.45 335.1n 1.2 355n 1.2 355.1n 0.9 375n 0.9 375.1n 0.6
+ 395n 0.6 395.1n 0.3)
* ENW: open from 1.2 ns after each listed photon (its avalanche has cleared at
* every corner, the anode still up in its hold-off) for 12 ns
VENW enw 0 pulse(0 1 241.2n 10p 10p 12n 20n 9)
* DONE latches on the SPAD's next latch rise (the second avalanche) while ENW
* is open; ARMD once the anode has been above 2.8 V there; both clear with ENW
CDONE done 0 1f
BDONE 0 done I = 1f/20p*(v(enw)*max(sg((v(lat) - 0.5)/0.02), sg((v(done) - 0.3)/0.005))*(1 - v(done)) - (1 - v(enw))*v(done))
CARMD armd 0 1f
BARMD 0 armd I = 1f/20p*(v(enw)*max(sg((v(anode) - 2.8)/0.01), sg((v(armd) - 0.3)/0.005))*(1 - v(armd)) - (1 - v(enw))*v(armd))
* the photon: the anode below VX while armed and not yet done, stretched to
* ~40 ps (fast set, 50 ps decay) as in benches/rearm.inc
BTRG trg 0 V = v(enw)*sg((v(armd) - 0.5)/0.02)*(1 - sg((v(done) - 0.5)/0.02))*sg((v(vx) - v(anode))/0.005)
CPHQ phq 0 1f
BPHQ 0 phq I = 1f/2p*max(v(trg) - v(phq), 0) - 1f/50p*v(phq)*(1 - v(trg))
BPHR phr 0 V = sg((v(phq) - 0.5)/0.02)
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
.option trtol=1
.control
save v(anode) v(lat) v(qc) v(xdut.evt) v(xdut.rst) v(xdut.mrg)
* the bench SPAD fires above 5 % of its excess bias (anode at 2.85 V or less)
alterparam spad_live = 0.05
reset
tran 10p 420n 0 0.02n
let h = @vdd[dc]/2
let qmax = 0
let evterr = 0
let mrmax = 0
let ok = 1
let p = 0
foreach vxp 2.7 2.4 2.1 1.8 1.45 1.2 0.9 0.6 0.3
  let tp = 240n + 20n*p
  let te = tp + 19n
  let ta = -1
  let tb = -1
  let qa = -1
  let qb = -1
  let tf = -1
  meas tran ta when v(lat)=0.5 rise=1 from=$&tp
  meas tran tf when v(lat)=0.5 fall=1 from=$&tp
  meas tran tb when v(lat)=0.5 rise=1 from=$&tf
  meas tran qa find v(qc) when v(lat)=0.5 rise=1 from=$&tf
  meas tran qb find v(qc) when v(lat)=0.5 fall=1 from=$&tb
  if ta > tp and ta < tp + 0.3n and tf > ta and tb > tf and tb < tp + 8n and qb >= qa and qa >= 0
    let q2 = qb - qa
  else
    let ok = 0
    let q2 = -1
    echo "inreset: pair at $&tp s (VX $vxp V): no listed avalanche or no second one (ta $&ta, tf $&tf, tb $&tb, qa $&qa, qb $&qb)"
  end
* rises in the pair's 19 ns: EVT (two: the listed avalanche and the second),
* RST (one reset each) and MR's gate MRG
  let nev = 0
  let nrs = 0
  let nmr = 0
  let k = 1
  while k <= 8
    let tk = -1
    meas tran tk when v(xdut.evt)=$&h rise=$&k from=$&tp to=$&te
    if tk > tp
      let nev = k
    end
    let tk = -1
    meas tran tk when v(xdut.rst)=$&h rise=$&k from=$&tp to=$&te
    if tk > tp
      let nrs = k
    end
    let tk = -1
    meas tran tk when v(xdut.mrg)=$&h rise=$&k from=$&tp to=$&te
    if tk > tp
      let nmr = k
    end
    let k = k + 1
  end
  if nrs > 0
    let mr = nmr/nrs
  else
    let mr = 99
    let ok = 0
  end
  echo "inreset: VX $vxp V: second charge $&q2 pC, EVT rises $&nev, RST rises $&nrs, MRG rises $&nmr"
  if q2 > qmax
    let qmax = q2
  end
  let evterr = evterr + abs(nev - 2)
  if mr > mrmax
    let mrmax = mr
  end
  let p = p + 1
end
if ok = 1
  echo "charge_pc = $&qmax"
  echo "evt_errors = $&evterr"
  echo "mr_on_per_reset = $&mrmax"
else
  echo "inreset: a measure failed (see above); no figure printed"
end
.endc
.end
