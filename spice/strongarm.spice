* strongarm: clocked comparator with a NAND set-reset latch
.subckt strongarm vdd vss inp inn clk q qb

* tail
* weak enough that the pair integrates for about 1 ns before the latch regenerates
XMT tail clk vss vss sg13_lv_nmos w=2u l=0.5u

* input pair
* 64 um2 each for the offset budget
XM1 nodex inp tail vss sg13_lv_nmos w=32u l=2u
XM2 nodey inn tail vss sg13_lv_nmos w=32u l=2u

* integration caps
* The pair's 1 pF gates dump their channel charge into nodex and nodey at the strobe.
* 0.6 pF each keeps those nodes below vdd and slows the integration.
XCX nodex vss cap_cmim w=20u l=20u
XCY nodey vss cap_cmim w=20u l=20u

* cross-coupled pairs
* 8 um2 each: they set most of the latch's offset (1.47 mV sigma at 2 um2, 0.96 mV here)
XM3 outn outp nodex vss sg13_lv_nmos w=8u l=1u
XM4 outp outn nodey vss sg13_lv_nmos w=8u l=1u
XM5 outn outp vdd vdd sg13_lv_pmos w=8u l=1u
XM6 outp outn vdd vdd sg13_lv_pmos w=8u l=1u

* precharge
XP1 outn clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XP2 outp clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XP3 nodex clk vdd vdd sg13_lv_pmos w=2u l=0.13u
XP4 nodey clk vdd vdd sg13_lv_pmos w=2u l=0.13u

* output buffers
* Driving the latch directly loads outn and outp unequally with its state, which showed
* as a history-dependent offset of several mV.
XIN1 outnb outn vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN2 outnb outn vss vss sg13_lv_nmos w=0.5u l=0.13u
XIN3 setb outnb vdd vdd sg13_lv_pmos w=1u l=0.13u
XIN4 setb outnb vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP1 outpb outp vdd vdd sg13_lv_pmos w=1u l=0.13u
XIP2 outpb outp vss vss sg13_lv_nmos w=0.5u l=0.13u
XIP3 resetb outpb vdd vdd sg13_lv_pmos w=1u l=0.13u
XIP4 resetb outpb vss vss sg13_lv_nmos w=0.5u l=0.13u

* set-reset latch
* outn falls first when inp > inn and sets q
XQP1 q setb vdd vdd sg13_lv_pmos w=1u l=0.13u
XQP2 q qb vdd vdd sg13_lv_pmos w=1u l=0.13u
XQN1 q setb stackq vss sg13_lv_nmos w=1u l=0.13u
XQN2 stackq qb vss vss sg13_lv_nmos w=1u l=0.13u
XBP1 qb resetb vdd vdd sg13_lv_pmos w=1u l=0.13u
XBP2 qb q vdd vdd sg13_lv_pmos w=1u l=0.13u
XBN1 qb resetb stackqb vss sg13_lv_nmos w=1u l=0.13u
XBN2 stackqb q vss vss sg13_lv_nmos w=1u l=0.13u
.ends strongarm
