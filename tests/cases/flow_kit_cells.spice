.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_decap_4 VDD VSS
.ends
.subckt sg13g2_dlhr_1 Q Q_N D GATE RESET_B VDD VSS
.ends
.subckt sg13g2_dlhrq_1 Q D GATE RESET_B VDD VSS
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
.subckt sg13g2_fill_2 VDD VSS
.ends
