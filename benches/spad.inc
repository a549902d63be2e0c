* Bench SPAD for YAMAQ (not part of the IP; the only ideal element of a bench).
*
* Cathode on an ideal source at VBD + VEX (20 V + 3 V). Cj = 120 fF cathode to
* anode, Cs = 130 fF anode to ground. The avalanche branch is Rs = 1 kOhm in
* series with the breakdown voltage, switched by a latch LAT:
*   set   by a photon (PH above 0.5 V) while the excess bias
*         VEX_NOW = V(cathode) - V(anode) - VBD is at least LIVE x VEX
*         (LIVE 0.9 by default: the 10 % line that ends the dead time);
*   clear when the branch current VEX_NOW / Rs falls below 100 uA.
* The branch current is integrated on a 1 pF node, so V(QC) reads in pC.
* Ports: ANODE, PH (photon pulses, 0/1 V), LAT (0/1 V latch state),
*        QC (avalanche charge so far, 1 V = 1 pC).
.subckt spad ANODE PH LAT QC live=0.9
.param vbd=20 vex=3 rs=1k cj=120f cs=130f iclr=100u
VCATH cath 0 {vbd+vex}
CJ cath ANODE {cj}
CS ANODE 0 {cs}
* branch current, cathode to anode, only while latched and above breakdown
BAV cath ANODE I = v(nlat) * max(v(cath,ANODE) - vbd, 0) / rs
* latch: its state NLAT relaxes to its target with a 2 ps time constant
* sg(x) is a steep logistic step (0 for x << 0, 1 for x >> 0), defined by the bench;
* the hold term is off at time 0 so that the operating point starts unlatched;
* the hold engages once the latch is past 0.3, so that a set that has begun
* completes; the set threshold falls by up to 0.4 V once the latch is past 0.2,
* so that a photon arriving at the 90 % line completes its set, while below 0.2
* the 90 % line stays sharp (no set starts above it); the hold term's
* current threshold rises from 100 uA to 150 uA as the latch lets go, so
* that a clear is decisive and cannot chatter at the threshold
BLAT 0 nlat I = 1f/2p * ( 1 - (1 - sg((v(PH)-0.5)/0.02)*sg((v(cath,ANODE)-vbd-live*vex+0.5*max(v(nlat)-0.2,0))/0.002))
+                          * (1 - sg((v(nlat)-0.3)/0.02)*sg((v(cath,ANODE)-vbd-iclr*rs*(1.5-0.5*v(nlat)))/0.001)*sg((time-10p)/1p)) - v(nlat) )
CLAT nlat 0 1f
RLAT nlat 0 1g
ELAT LAT 0 nlat 0 1
* charge integrator: 1 pF, so 1 V = 1 pC
BQ 0 nqc I = v(nlat) * max(v(cath,ANODE) - vbd, 0) / rs
CQ nqc 0 1p
RQ nqc 0 1e15
EQ QC 0 nqc 0 1
.ends spad
.func sg(x) {1/(1+exp(-max(min(x,60),-60)))}
