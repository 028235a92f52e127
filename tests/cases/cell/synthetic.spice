* Synthetic cells for the netlist reader and pin-role tests

* inverter, with a continuation line and inline comments
.subckt syn_inv_1 Y A VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 $ pull-up
+ m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n ; pull-down
+ l=130.00n ng=1 m=1
.ends

* NAND2, names in mixed case
.SUBCKT syn_nand2_1 Y A B vdd vss
XP0 y a VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 Y B vdd VDD sg13_lv_pmos w = 1.12u l = 130.00n ng=1 m=1
* series pull-down
XN0 Y A net1 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 net1 b VSS vss sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ENDS syn_nand2_1

* AOI21, Y = !((A1&A2)|B1)
.subckt syn_a21oi_1 Y A1 A2 B1 VDD VSS
XP0 net1 A1 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 net1 A2 VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 Y B1 net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A1 net2 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 net2 A2 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 Y B1 VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* XOR2 in static CMOS with input inverters
.subckt syn_xor2_1
+ X A B VDD VSS
XIA An A VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XIAN An A VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XIB Bn B VDD VDD sg13_lv_pmos w=840.00n l=130.00n ng=1 m=1
XIBN Bn B VSS VSS sg13_lv_nmos w=550.00n l=130.00n ng=1 m=1
XP0 net1 An VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP1 X B net1 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP2 net2 A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XP3 X Bn net2 VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 X A net3 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN1 net3 B VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN2 X An net4 VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
XN3 net4 Bn VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* broken: port C is floating
.subckt syn_float_1 Y A C VDD VSS
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A VSS VSS sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends

* broken: port Q drives its own feedback gate
.subckt syn_keeper_1 Q VDD VSS
XP0 net1 Q VDD VDD sg13_lv_pmos w=450.00n l=130.00n ng=1 m=1
XN0 net1 Q VSS VSS sg13_lv_nmos w=300.00n l=130.00n ng=1 m=1
XP1 Q net1 VDD VDD sg13_lv_pmos w=300.00n l=700.00n ng=1 m=1
XN1 Q net1 VSS VSS sg13_lv_nmos w=300.00n l=700.00n ng=1 m=1
.ends

* broken: the ground is called GND
.subckt syn_gnd_1 Y A VDD GND
XP0 Y A VDD VDD sg13_lv_pmos w=1.12u l=130.00n ng=1 m=1
XN0 Y A GND GND sg13_lv_nmos w=740.00n l=130.00n ng=1 m=1
.ends
