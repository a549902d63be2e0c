YAMAQ powerdown bench: supply current in power-down
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
.param pdrel=5n rampic=1.8
VREFS vrefs 0 {vref_max}
VPHL phl 0 pwl(0 0 30n 0 30.02n 1 30.07n 1 30.09n 0 40n 0 40.02n 1 40.07n 1 40.09n 0 50n 0 50.02n 1 50.07n 1 50.09n 0)
VPHR phr 0 0
* run 1: PD released at 5 ns, entered at 51 ns during the last photon's hold-off
VPDI pdi 0 pwl(0 {vdd} {pdrel} {vdd} {pdrel+0.1n} 0 51n 0 51.1n {vdd})
* runs 2 to 4 (second review, case 3): PD = 1 from the start, the hold-off ramp
* node started at 0, 0.9 and 1.8 V
.ic v(xdut.xho.rmp)={rampic}
.option trtol=1
* accumulators live in the plot that exists before the first transient
.control
let imax = 0
let ok = 1
save i(vdd) i(vddh) v(lat) v(pd)
tran 10p 651n 0 1n
* a failed meas keeps the value its vector had: each starts impossible (1e30
* for the averages, -1 for the time) in this run's plot and is tested below
let ia = 1e30
let ib = 1e30
let nev = -1
meas tran ia avg i(vdd) from=551n to=651n
meas tran ib avg i(vddh) from=551n to=651n
meas tran nev when v(lat)=0.5 rise=3
let i1 = (abs(ia) + abs(ib))*1e6
let imax = i1
if ia > 1e29 or ib > 1e29
  let ok = 0
  echo "powerdown: a supply average failed in the run from activity"
end
if nev < 49n
  let ok = 0
  echo "powerdown: the third photon before power-down has no avalanche (nev $&nev)"
end
echo "powerdown: from activity: $&i1 uA"
alterparam pdrel = 1
foreach v 0 0.9 1.8
  alterparam rampic = $v
  reset
  tran 10p 651n 0 1n
  let ia = 1e30
  let ib = 1e30
  meas tran ia avg i(vdd) from=551n to=651n
  meas tran ib avg i(vddh) from=551n to=651n
  if ia > 1e29 or ib > 1e29
    let ok = 0
    echo "powerdown: a supply average failed with the ramp node started at $v V"
  end
  let i2 = (abs(ia) + abs(ib))*1e6
  echo "powerdown: ramp node started at $v V: $&i2 uA"
  if i2 > imax
    let imax = i2
  end
end
if ok = 1
  echo "i_ua = $&imax"
else
  echo "powerdown: a measure failed (see above); no figure printed"
end
.endc
.end
