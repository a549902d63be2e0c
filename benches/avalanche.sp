YAMAQ avalanche bench: charge per avalanche at VREF_MAX
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
.include benches/rearm.inc
* dre: the isolated avalanche's re-arm after its photon (set from run 1)
.param dre=2n
VREFS vrefs 0 {vref_max}
* one photon at 240 ns (bias settled), then eleven pairs 25 ns apart: at least
* 15 ns of rest after a pair at every corner (dead time at VREF_MAX 1.9-3.7 ns)
VPHL phl 0 pwl(0 0 240n 0 240.02n 1 240.07n 1 240.09n 0
+ 260n 0 260.02n 1 260.07n 1 260.09n 0
+ 285n 0 285.02n 1 285.07n 1 285.09n 0
+ 310n 0 310.02n 1 310.07n 1 310.09n 0
+ 335n 0 335.02n 1 335.07n 1 335.09n 0
+ 360n 0 360.02n 1 360.07n 1 360.09n 0
+ 385n 0 385.02n 1 385.07n 1 385.09n 0
+ 410n 0 410.02n 1 410.07n 1 410.09n 0
+ 435n 0 435.02n 1 435.07n 1 435.09n 0
+ 460n 0 460.02n 1 460.07n 1 460.09n 0
+ 485n 0 485.02n 1 485.07n 1 485.09n 0
+ 510n 0 510.02n 1 510.07n 1 510.09n 0)
* each pair's second photon d = 0-0.5 ns after its avalanche's re-arm, while the
* reset switch may still be on (second review, case 5)
* d of each pair, stepped 5 ns before its listed photon
VDR dr 0 pwl(0 0
+ 280n 0 280.1n 0.05
+ 305n 0.05 305.1n 0.1
+ 330n 0.1 330.1n 0.15
+ 355n 0.15 355.1n 0.2
+ 380n 0.2 380.1n 0.25
+ 405n 0.25 405.1n 0.3
+ 430n 0.3 430.1n 0.35
+ 455n 0.35 455.1n 0.4
+ 480n 0.4 480.1n 0.45
+ 505n 0.45 505.1n 0.5)
* the re-arm source fires once a pair: enabled from 0.5 ns after the listed
* photon until 0.3 ns after the second photon is due
VEN en 0 pwl(0 0
+ 260.5n 0 260.6n 1 {260n+dre+0n+0.3n} 1 {260n+dre+0n+0.4n} 0
+ 285.5n 0 285.6n 1 {285n+dre+0.05n+0.3n} 1 {285n+dre+0.05n+0.4n} 0
+ 310.5n 0 310.6n 1 {310n+dre+0.1n+0.3n} 1 {310n+dre+0.1n+0.4n} 0
+ 335.5n 0 335.6n 1 {335n+dre+0.15n+0.3n} 1 {335n+dre+0.15n+0.4n} 0
+ 360.5n 0 360.6n 1 {360n+dre+0.2n+0.3n} 1 {360n+dre+0.2n+0.4n} 0
+ 385.5n 0 385.6n 1 {385n+dre+0.25n+0.3n} 1 {385n+dre+0.25n+0.4n} 0
+ 410.5n 0 410.6n 1 {410n+dre+0.3n+0.3n} 1 {410n+dre+0.3n+0.4n} 0
+ 435.5n 0 435.6n 1 {435n+dre+0.35n+0.3n} 1 {435n+dre+0.35n+0.4n} 0
+ 460.5n 0 460.6n 1 {460n+dre+0.4n+0.3n} 1 {460n+dre+0.4n+0.4n} 0
+ 485.5n 0 485.6n 1 {485n+dre+0.45n+0.3n} 1 {485n+dre+0.45n+0.4n} 0
+ 510.5n 0 510.6n 1 {510n+dre+0.5n+0.3n} 1 {510n+dre+0.5n+0.4n} 0)
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
* a breakpoint every 5 ps over 1 ns from 0.1 ns before each pair's re-arm: the
* second charge settles only with steps of 10 ps or less (docs/failures.md 59)
* breakpoints only: each VBRK drives nothing but its RBRK
VBRK0 brk0 0 pulse(0 1 {260n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK0 brk0 0 1meg
VBRK1 brk1 0 pulse(0 1 {285n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK1 brk1 0 1meg
VBRK2 brk2 0 pulse(0 1 {310n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK2 brk2 0 1meg
VBRK3 brk3 0 pulse(0 1 {335n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK3 brk3 0 1meg
VBRK4 brk4 0 pulse(0 1 {360n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK4 brk4 0 1meg
VBRK5 brk5 0 pulse(0 1 {385n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK5 brk5 0 1meg
VBRK6 brk6 0 pulse(0 1 {410n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK6 brk6 0 1meg
VBRK7 brk7 0 pulse(0 1 {435n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK7 brk7 0 1meg
VBRK8 brk8 0 pulse(0 1 {460n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK8 brk8 0 1meg
VBRK9 brk9 0 pulse(0 1 {485n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK9 brk9 0 1meg
VBRK10 brk10 0 pulse(0 1 {510n+dre-0.1n} 1p 1p 3p 10p 100)
RBRK10 brk10 0 1meg
.option trtol=1
.control
* accumulators live in the plot that exists before the first transient, so
* that run 2 still sees them
let qmax = 0
let qiso = 0
let ok = 1
save v(anode) v(lat) v(qc)
tran 10p 250n 0 1n
* a failed meas keeps the value its vector had: each starts at an impossible
* -1 (charges and times are never negative here) and is tested below
let q1 = -1
let nq = -1
let tre = -1
meas tran q1 find v(qc) at=249n
meas tran nq when v(lat)=0.5 rise=1
meas tran tre when v(anode)=0.3 fall=1 from=241n
let qiso = q1
let qmax = q1
if nq < 239n or nq > 241n or q1 < 0 or tre < 241n or tre > 250n
  let ok = 0
  echo "avalanche: the isolated avalanche at 240 ns or its re-arm is missing (nq $&nq, q1 $&q1, tre $&tre)"
end
let dd = tre - 240n
alterparam dre = $&dd
reset
tran 10p 535n 0 1n
let k = 0
foreach d 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
  let tk = 260n + 25n*k
  let r1 = 2*k + 2
  let r2 = 2*k + 3
  let t1 = -1
  let t2 = -1
  let qa = -1
  let qb = -1
  meas tran t1 when v(lat)=0.5 rise=$&r1
  meas tran t2 when v(lat)=0.5 rise=$&r2
  meas tran qa find v(qc) when v(lat)=0.5 rise=$&r2
  meas tran qb find v(qc) when v(lat)=0.5 fall=$&r2
  if t1 > tk - 0.1n and t1 < tk + 0.3n and t2 > t1 and t2 < tk + 12n and qa >= 0 and qb >= qa
    let q2 = qb - qa
    echo "avalanche: second photon $d ns after re-arm: charge $&q2 pC"
    if q2 > qmax
      let qmax = q2
    end
  else
    let ok = 0
    echo "avalanche: pair at $&tk s, second photon $d ns after re-arm: no pair of avalanches or no charge (t1 $&t1, t2 $&t2, qa $&qa, qb $&qb)"
  end
  let k = k + 1
end
if ok = 1
  echo "charge_isolated_pc = $&qiso"
  echo "charge_pc = $&qmax"
else
  echo "avalanche: a measure failed (see above); no figure printed"
end
.endc
.end
