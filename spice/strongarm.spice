* strongarm: clocked comparator with a NAND set-reset latch
.subckt strongarm vdd vss inp inn clk q qb

* tail
XMT tail clk vss vss sg13_lv_nmos w=8u l=0.13u

* input pair
* 64 um2 each for the offset budget
XM1 nodex inp tail vss sg13_lv_nmos w=32u l=2u
XM2 nodey inn tail vss sg13_lv_nmos w=32u l=2u

* cross-coupled pairs
* 8 um2 each: their share of the offset stays under 0.6 mV
XM3 outn outp nodex vss sg13_lv_nmos w=8u l=1u
XM4 outp outn nodey vss sg13_lv_nmos w=8u l=1u
XM5 outn outp vdd vdd sg13_lv_pmos w=8u l=1u
XM6 outp outn vdd vdd sg13_lv_pmos w=8u l=1u

* precharge
XP1 outn clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XP2 outp clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XP3 nodex clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XP4 nodey clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* set-reset latch
* outn falls first when inp > inn and sets q
XQP1 q outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XQP2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XQN1 q outn stackq vss sg13_lv_nmos w=1u l=0.13u
XQN2 stackq qb vss vss sg13_lv_nmos w=1u l=0.13u
XBP1 qb outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XBP2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN1 qb outp stackqb vss sg13_lv_nmos w=1u l=0.13u
XBN2 stackqb q vss vss sg13_lv_nmos w=1u l=0.13u
.ends strongarm
