.subckt yamaq ANODE VREF PD OUT RES1 RES0 VDD VDDH VSS
XFE ANODE RST PD HOLD VBQ VCAS SCH MRG_LOW MRG K VDD VDDH VSS yamaq_fe $ drawn front end
XHO SCH MRG_LOW MRG K PD ISTV EVT DLY RST HOLD VDD VSS yamaq_holdoff $ hold-off
XBI VREF PD ISTV VBQ VCAS VDD VDDH VSS yamaq_bias $ bias
XDV EVT PD OUT RES1 RES0 VDD VSS yamaq_div3 $ divider (routed)
*** WIRE ESTIMATES (MACRO ~60 X 40 UM) ***
CWISTV ISTV VSS 3f
CWEVT EVT VSS 4f
CWRST RST VSS 3f
CWMRGL MRG_LOW VSS 3f
CWMRG MRG VSS 3f
* the front end's own wires are extracted (layout/fe.tcl); only routes that leave it are estimated
CWSCH SCH VSS 3f $ SCH to the hold-off block (30 um)
CWAN ANODE VSS 5f $ anode, macro pin to the front end (25 um)
CWK K VSS 3f $ K, MR latched off, front end to the hold-off (30 um)
.ends yamaq
