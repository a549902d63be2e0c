* yamaq_fe: the drawn front-end core of YAMAQ (quench load, sense Schmitt,
* reset switch and power-down clamp). A level above the leaves; decks .include it.
* Ports: ANODE RST PD HOLD VBQ VCAS SCH MRG_LOW MRG VDD VDDH VSS   (MRG, MR's gate, to the hold-off's timer)
.subckt yamaq_fe ANODE RST PD HOLD VBQ VCAS SCH MRG_LOW MRG VDD VDDH VSS
XQ ANODE SENSE HOLD RST SCH PD VBQ VCAS VDD VSS yamaq_quench
XS SENSE SCH VDD VSS yamaq_sense
XR RST SENSE PD ANODE MRG_LOW MRG VDD VDDH VSS yamaq_reset
.ends yamaq_fe
