* yamaq: the whole pixel channel (hard macro). A level above the leaves;
* decks .include cells/yamaq_fe.spice and this file.
* Ports: ANODE VREF PD OUT RES1 RES0 VDD VDDH VSS
.subckt yamaq ANODE VREF PD OUT RES1 RES0 VDD VDDH VSS
XFE ANODE RST PD HOLD VBQ VCAS SCH MRG_LOW MRG VDD VDDH VSS yamaq_fe
XHO SCH MRG_LOW MRG PD ISTV EVT DLY RST HOLD VDD VSS yamaq_holdoff
XBI VREF PD ISTV VBQ VCAS VDD VDDH VSS yamaq_bias
XDV EVT PD OUT RES1 RES0 VDD VSS yamaq_div3
* wire estimates between the blocks (macro about 60 x 40 um)
CWISTV ISTV VSS 3f
CWEVT EVT VSS 4f
CWRST RST VSS 3f
CWMRGL MRG_LOW VSS 3f
CWMRG MRG VSS 3f
* the front end is drawn (layout/fe.tcl): its own wires are extracted, and
* only the routes that leave it are estimated here: SCH to the hold-off
* block (30 um), the anode from the macro pin to the front end (25 um)
CWSCH SCH VSS 3f
CWAN ANODE VSS 5f
.ends yamaq
