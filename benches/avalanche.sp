YAMAQ avalanche bench: charge per avalanche at VREF_MAX
* Whole channel with the bench SPAD at VREF_MAX; PD = 1 until 5 ns, one listed
* photon at 240 ns, after the bias has settled from the release. Run 1 takes that isolated avalanche's charge, integrated in
* the SPAD's avalanche branch. Runs 2 to 12 add a second photon d = 0, 0.05,
* 0.1, ... 0.5 ns (0.05 ns steps) after the anode is back at 0.3 V, while the reset
* switch may still be on (second review, case 5), from the re-arm-relative
* source of benches/rearm.inc, and take the charge of that second avalanche.
* charge_pc is the largest of all; charge_isolated_pc the isolated one.
* Time step: with the 1 ns largest step alone, the second avalanche's charge
* at d = 0 came out anywhere from 0.96 to 1.18 pC at one crossing as the step
* was changed (docs/failures.md 59); it settles (0.965-0.967 pC) only with
* steps of 10 ps or less while MR lets go. So runs 2 to 12 place a breakpoint
* every 5 ps (VBRK's edges) over 1 ns from 0.1 ns before the re-arm that run 1
* measured; outside that window the 1 ns largest step stands.
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
.include benches/rearm.inc
.param dre=0 enr=0
VREFS vrefs 0 {vref_max}
VPHL phl 0 pwl(0 0 240n 0 240.02n 1 240.07n 1 240.09n 0)
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VEN en 0 pwl(0 0 241n 0 241.1n {enr})
VDR dr 0 {dre}
* breakpoints only: VBRK drives nothing but RBRK
.param tbrk=290n nbrk=1
VBRK brk 0 pulse(0 1 {tbrk} 1p 1p 3p 10p {nbrk})
RBRK brk 0 1meg
.option trtol=1
* accumulators live in the plot that exists before the first transient
.control
let qmax = 0
let qiso = 0
let ok = 1
save v(anode) v(lat) v(qc)
tran 10p 300n 0 1n
* a failed meas keeps the value its vector had: each starts at an impossible
* -1 (charges and times are never negative here) and is tested below
let q1 = -1
let nq = -1
let tre = -1
meas tran q1 find v(qc) at=299n
meas tran nq when v(lat)=0.5 rise=1
meas tran tre when v(anode)=0.3 fall=1 from=241n
let qmax = q1
let qiso = q1
if nq < 239n or nq > 241n or q1 < 0 or tre < 241n
  let ok = 0
  echo "avalanche: the isolated avalanche at 240 ns or its re-arm is missing (nq $&nq, q1 $&q1, tre $&tre)"
end
let tb = tre - 0.1n
alterparam tbrk = $&tb
alterparam nbrk = 100
alterparam enr = 1
foreach d 0 0.05 0.1 0.15 0.2 0.25 0.3 0.35 0.4 0.45 0.5
  alterparam dre = $d
  reset
  tran 10p 300n 0 1n
  let qa = -1
  let qb = -1
  let t2 = -1
  meas tran qa find v(qc) when v(lat)=0.5 rise=2
  meas tran qb find v(qc) when v(lat)=0.5 fall=2
  meas tran t2 when v(lat)=0.5 rise=2
  if t2 > 241n and qa >= 0 and qb >= qa
    let q2 = qb - qa
    echo "avalanche: second photon $d ns after re-arm: charge $&q2 pC"
    if q2 > qmax
      let qmax = q2
    end
  else
    let ok = 0
    echo "avalanche: second photon $d ns after re-arm: no second avalanche or no charge (t2 $&t2, qa $&qa, qb $&qb)"
  end
end
if ok = 1
  echo "charge_isolated_pc = $&qiso"
  echo "charge_pc = $&qmax"
else
  echo "avalanche: a measure failed (see above); no figure printed"
end
.endc
.end
