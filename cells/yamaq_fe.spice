.subckt yamaq_fe ANODE RST PD HOLD VBQ VCAS SCH MRG_LOW MRG K VDD VDDH VSS
XQ ANODE SENSE HOLD RST SCH PD VBQ VCAS VDD VSS yamaq_quench $ quench load and cascode
XS SENSE KI SCH VDD VSS yamaq_sense $ sense Schmitt
XR RST SENSE PD ANODE MRG_LOW MRG KI K VDD VDDH VSS yamaq_reset $ reset switch and PD clamp; MRG, MR's gate, goes to the hold-off's timer
.ends yamaq_fe
