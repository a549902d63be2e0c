* Re-arm-relative photon source of the YAMAQ benches (not part of the IP).
* PHR fires a photon D ns after the bench SPAD is live again (anode at or
* below 0.3 V, i.e. excess bias within 10 %, and not avalanching), while EN
* is high. D is the voltage of node DR in volts = ns; the deck drives DR and
* EN (a .param through a source, or a PWL staircase).
* The timer TM rises at 1 V/ns while the SPAD is live and is cleared within
* ~10 ps when it is not; the photon starts when TM passes D + 5 ps.
BLIVE live 0 V = sg((0.3 - v(anode))/0.005) * (1 - v(lat))
CTM tm 0 1p
BTM 0 tm I = 1m*v(live) - (1 - v(live))*v(tm)*0.1
* the trigger is stretched into a photon pulse of ~40 ps by PHQ (fast set,
* 50 ps decay), so that it outlasts the SPAD's own set time
BTRG trg 0 V = sg((v(tm) - v(dr) - 0.005)/0.002)
CPHQ phq 0 1f
BPHQ 0 phq I = 1f/2p*max(v(trg) - v(phq), 0) - 1f/50p*v(phq)*(1 - v(trg))
BPHR phr 0 V = v(en) * sg((v(phq) - 0.5)/0.02)
