YAMAQ bias bench: the starving current and the two bias voltages of yamaq_bias
.include cells/yamaq_bias.spice
.include benches/vref.inc
VDD vdd 0 {vdd}
VDDH vddh 0 {vddh}
VDDB vddb 0 {vdd}
VPDI pdi 0 0
XPDB pdi 0 0 vddb vddb pd sky130_fd_sc_hd__buf_2
VREFS vrefs 0 {vref10}
* VREF through 10 kOhm, as in benches/drive.inc
RREF vrefs vref 10k
* ISTV held at the hold-off's ramp node mid-swing
VIST istv 0 1.2
XDUT vref pd istv vbq vcas vdd vddh 0 yamaq_bias
* loads as in the channel: the cascode MC on VCAS, the quench sink ML on VBQ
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
