YAMAQ bias bench: the starving current and the two bias voltages of yamaq_bias
* yamaq_bias alone (drawn: signoff/yamaq_bias.toml) with its loads in the
* channel: VREF from a source through 10 kOhm (as benches/drive.inc), PD
* through a kit buffer on its own supply, ISTV held at 1.2 V (the hold-off's
* ramp node mid-swing), VCAS on the gate of an 8/0.5 um g5v0d10v5 device (the
* cascode MC, source and drain at VDD), VBQ on the gate of a 0.42/2 um
* nfet_01v8 (the quench sink ML, drain at VDD).
* istv10_ua: the current into ISTV at VREF10 (benches/vref.inc), uA.
* istv_max_ua: the same at VREF_MAX, uA.
* vcas_v, vbq_v: the two bias voltages at VREF10, V.
.include cells/yamaq_bias.spice
.include benches/vref.inc
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VDDB vddb 0 {vdd}
VPDI pdi 0 0
XPDB pdi 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2
VREFS vrefs 0 {vref10}
RREF vrefs vref 10k
VIST istv 0 1.2
XDUT vref pd istv vbq vcas vdd vddh 0 yamaq_bias
XMCL vdd vcas vdd 0 sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5
XMLL vdd vbq 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=2
.control
op
let i10 = -i(vist) * 1e6
let vc = v(vcas)
let vq = v(vbq)
echo "istv10_ua = $&i10"
echo "vcas_v = $&vc"
echo "vbq_v = $&vq"
alter vrefs dc = @vrefmax[dc]
op
let imax = -i(vist) * 1e6
echo "istv_max_ua = $&imax"
.endc
.end
