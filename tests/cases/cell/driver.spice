* Synthetic drivers for the pi playback deck: the input, or its complement
* from VDD, copied by an ideal source behind 2 kOhm

.subckt syn_buf_1 X A VDD VSS
e1 copy VSS A VSS 1
r1 copy X 2k
.ends

.subckt syn_inv_1 Y A VDD VSS
e1 copy VSS VDD A 1
r1 copy Y 2k
.ends
