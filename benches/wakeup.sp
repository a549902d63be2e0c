YAMAQ wakeup bench: PD release to a settled dead time at the 20 ns setting
.include cells/yamaq.spice
.include benches/spad.inc
.include benches/drive.inc
.include benches/vref.inc
.include benches/rearm.inc
.param vref=1.0 pdrel=5n tstart=15n
VREFS vrefs 0 pwl(0 {vref_max} {tstart} {vref_max} {tstart+0.1n} {vref})
* bisection runs: one photon at 240 ns (bias settled) on PHL, the re-arm
* source off (enl = 1); the final run: PHL masked, the re-arm source on with
* D = 1 ns (enl = 0). A fixed photon grid (every 5 ns) put a photon right at
* the re-arm whenever the 20 ns setting came out just under 20 ns, which
* alternated the dead times by 2 ns at the 10 % bound (docs/failures.md 72)
VPHL phl 0 pwl(0 0 240n 0 240.02n 1 240.07n 1 240.09n 0)
VEN en 0 {1-enl}
VDR dr 0 1
VPDI pdi 0 pwl(0 {vdd} {pdrel} {vdd} {pdrel+0.1n} 0)
.option trtol=1
.control
save v(anode) v(lat) v(pd)
let lo = @vrefmin[dc]
let hi = @vrefmax[dc]
let vmin = lo
let vmax = hi
let v20 = 0
let ok = 1
alterparam enl = 1
let n = 0
* bisection for this corner's 20 ns VREF: the dead time falls as VREF rises
while n < 9
  let mid = (lo + hi)/2
  alterparam vref = $&mid
  reset
  tran 10p 340n 0 1n
* a failed meas keeps the value its vector had: both start at an impossible
* -1 in this step's plot. No onset at 240 ns voids the run; no re-arm within
* the step's transient (tre left at -1) counts as longer than 20 ns
  let ton = -1
  let tre = -1
  meas tran ton when v(lat)=0.5 rise=1
  meas tran tre when v(anode)=0.3 fall=1 from=241n
  let dt = (tre - ton)*1e9
  if ton < 239n or ton > 241n
    let ok = 0
    let dt = 1000
    echo "wakeup: bisection vref $&mid has no onset at 240 ns (ton $&ton)"
  end
  if tre < ton
    let dt = 1000
  end
  echo "wakeup: bisection vref $&mid dead time $&dt ns"
  if dt > 20
    let lo = mid
  else
    let hi = mid
  end
  let n = n + 1
end
let v20 = (lo + hi)/2
echo "wakeup: 20 ns setting at vref $&v20"
if v20 > vmax - 0.01 or v20 < vmin + 0.01
  echo "wakeup: the 20 ns setting is not inside the declared range"
  let ok = 0
end
* the final run writes wakeup.txt only if the search held; without it
* benches/measure.py fails and prints no figure
if ok = 1
  alterparam vref = $&v20
  alterparam tstart = 0
  alterparam pdrel = 20n
  alterparam enl = 0
  reset
  tran 10p 430n 0 1n
  set wr_singlescale
  set wr_vecnames
  wrdata wakeup.txt v(lat) v(anode) v(pd)
else
  echo "wakeup: the search failed (see above); no waveform written, no figure"
end
.endc
.end
