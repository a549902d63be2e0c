YAMAQ deadtime bench: one isolated photon at each of 8 VREF points
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
.param vref=1.4
VREFS vrefs 0 pwl(0 {vref_max} 15n {vref_max} 15.1n {vref})
* the photon at 240 ns, once the bias has settled from the release
VPHL phl 0 pwl(0 0 240n 0 240.02n 1 240.07n 1 240.09n 0)
VPHR phr 0 0
VPDI pdi 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
.option trtol=1
.control
save v(anode) v(lat) v(xdut.mrg_low)
let vrl = vector(8)
let dts = vector(8)
let ok = 1
* qm is set at VREF_MAX, the first transient: made here, in the plot that
* exists before any transient, so that it outlives the later ones
let qm = -1
* 8 points evenly over the declared range vref_min..vref_max (benches/vref.inc)
let k = 0
while k < 8
  let vrl[k] = @vrefmin[dc] + (@vrefmax[dc] - @vrefmin[dc])*k/7
  let k = k + 1
end
* run from VREF_MAX (k = 7, the shortest transient) down to VREF_MIN (k = 0,
* 4.24 us); the first point that fails voids the run, so the loop stops there
* instead of simulating the rest (a channel that never re-arms took up to
* 15 minutes a corner over all eight)
let k = 7
while k >= 0
  let vr = vrl[k]
  alterparam vref = $&vr
  reset
* each run ends once the anode is back below 0.2 V after the photon (every
* figure is taken by then); a channel that never re-arms runs to the end
  stop when time > 241n when v(anode) < 0.2
  if k = 0
    tran 10p 4240n 0 1n
  else
    tran 10p 740n 0 1n
  end
* a failed meas keeps the value its vector had: each starts at an impossible
* -1 in this run's plot, and the tests below void the run if one is left there
  let ton = -1
  let tre = -1
* dead time: onset (latch set) to the anode back below 0.3 V, within 10 % of
* the 3 V excess bias
  meas tran ton when v(lat)=0.5 rise=1
  meas tran tre when v(anode)=0.3 fall=1 from=241n
  if ton > 239n and ton < 241n and tre > ton
    let dts[k] = (tre - ton)*1e9
  else
    let ok = 0
    let dts[k] = -1
    echo "deadtime: point $&k has no onset at 240 ns or no re-arm (ton $&ton, tre $&tre)"
  end
* quench margin at VREF_MAX: MR on (MRG_LOW falling) minus the latch's clear
  if k = 7
    let tmr = -1
    let tclr = -1
* MR on as MRG_LOW falls: RST drives it before MR's gate rises (conservative)
    meas tran tmr when v(xdut.mrg_low)=0.9 fall=1 from=240n
    meas tran tclr when v(lat)=0.5 fall=1
    if tmr > 240n and tclr > ton and ton > 239n
      let qm = (tmr - tclr)*1e9
    else
      let ok = 0
      echo "deadtime: no MRG_LOW fall or no latch clear at VREF_MAX (tmr $&tmr, tclr $&tclr)"
    end
  end
  let dtk = dts[k]
  echo "point $&k vref $&vr dt_ns $&dtk"
  let k = k - 1
  if ok = 0
    let k = -1
  end
end
let nonmono = 0
let k = 1
while k < 8
  if dts[k] >= dts[k-1]
    let nonmono = nonmono + 1
  end
  let k = k + 1
end
if ok = 1
  let mn = dts[7]
  let mx = dts[0]
  echo "min_ns = $&mn"
  echo "max_ns = $&mx"
  echo "nonmonotonic = $&nonmono"
  echo "quench_margin_ns = $&qm"
else
  echo "deadtime: a measure failed (see above); no figure printed"
end
.endc
.end
