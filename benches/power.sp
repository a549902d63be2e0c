YAMAQ power bench: supply power at 100 Mcps
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
* photons every 10 ns from 30 ns (100 Mcps)
.include tests/cases/power_photons.inc
VREFS vrefs 0 {vref_max}
VPHR phr 0 0
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
VVH vhm 0 {vddh}
.option trtol=1
.control
save i(vdd) i(vddh) v(lat) v(vhm) v(vdd)
tran 10p 310n 0 1n
* a failed meas keeps the value its vector had: each starts impossible (1e30
* for the averages and levels, -1 for the times) and is tested below
let ia = 1e30
let ib = 1e30
let vd = 1e30
let vh = 1e30
let n1 = -1
let n2 = -1
meas tran ia avg i(vdd) from=100n to=300n
meas tran ib avg i(vddh) from=100n to=300n
meas tran vd find v(vdd) at=200n
meas tran vh find v(vhm) at=200n
meas tran n1 when v(lat)=0.5 rise=8
meas tran n2 when v(lat)=0.5 rise=27
if ia > 1e29 or ib > 1e29 or vd > 1e29 or vh > 1e29
  echo "power: a supply measure failed; no figure printed"
else
  if n1 > 99n and n1 < 101n and n2 > 289n and n2 < 291n
    let p = -(ia*vd + ib*vh)*1e3
    echo "p_mw = $&p"
  else
    echo "power: an event of the 100 Mcps train is missing (n1 $&n1, n2 $&n2); no figure printed"
  end
end
.endc
.end
