* yamaq_fe: the drawn front-end core of YAMAQ (quench load, sense Schmitt,
* 5 V reset driver). A level above the leaves; decks .include it.
* Ports: ANODE RST PD HOLD VBQ VCAS SCH MRG_LOW VDD VDDH VSS
.subckt yamaq_fe ANODE RST PD HOLD VBQ VCAS SCH MRG_LOW VDD VDDH VSS
XQ ANODE SENSE HOLD PD VBQ VCAS VDD VSS yamaq_quench
XS SENSE SCH VDD VSS yamaq_sense
XR RST PD ANODE MRG_LOW VDD VDDH VSS yamaq_reset
.ends yamaq_fe
