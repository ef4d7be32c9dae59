* core, extracted by Magic (cut down for the model's netlist tests)
.subckt core vdd vss rf vbdet vthr vbn en enb dis smp q qb vpark vcas
X1 xpre_sourcea dn ap vss sg13_lv_nmos ad=1.7p pd=10.68u as=0.95p ps=5.38u w=5u l=10u pre_layout=0
X2 ap rp xpre_sourceb vss sg13_lv_nmos w=5u l=10u pre_layout=0
X3 an dp xpre_sourcea vss sg13_lv_nmos w=5u l=10u pre_layout=0
X4 xpre_sourceb rn an vss sg13_lv_nmos w=5u l=10u pre_layout=0
X5 rn rn xrep_loadn vdd sg13_lv_pmos w=8u l=12.5u pre_layout=0
X6 rp rp xrep_loadp vdd sg13_lv_pmos w=8u l=12.5u pre_layout=0
X7 dn dn xdet_loadn vdd sg13_lv_pmos w=8u l=12.5u pre_layout=0
X8 xdet_loadp dp dp vdd sg13_lv_pmos w=8u l=12.5u pre_layout=0
X9 xdet_drainn xdet_gate xdet_source vss sg13_lv_nmos w=15u l=5u pre_layout=0 rfmode=1
X10 xdet_source xdet_gate xdet_drainn vss sg13_lv_nmos w=15u l=5u pre_layout=0 rfmode=1
X11 xrep_drainn xrep_gate xrep_source vss sg13_lv_nmos w=30u l=5u pre_layout=0 rfmode=1
X12 xdet_drainp vbdet xdet_source vss sg13_lv_nmos w=36u l=8u pre_layout=0
X13 xrep_drainp vbdet xrep_source vss sg13_lv_nmos w=36u l=8u pre_layout=0
X14 xsa_nodex ap xsa_tail vss sg13_lv_nmos w=32u l=2u pre_layout=0
X15 xsa_nodey an xsa_tail vss sg13_lv_nmos w=32u l=2u pre_layout=0
X16 xsa_outn xsa_outp xsa_nodex vss sg13_lv_nmos w=8u l=1u pre_layout=0
X17 xsa_outp xsa_outn xsa_nodey vss sg13_lv_nmos w=8u l=1u pre_layout=0
X18 xsa_outn xsa_outp vdd vdd sg13_lv_pmos w=8u l=1u pre_layout=0
X19 xsa_outp xsa_outn vdd vdd sg13_lv_pmos w=8u
+ l=1u pre_layout=0
X20 xsa_outnb xsa_outn vdd vdd sg13_lv_pmos w=1u l=0.13u pre_layout=0
X21 vss dp vss vss sg13_lv_nmos w=14u l=14u pre_layout=0
X22 xdet_source vss cap_cmim l=40u w=40u
.ends core
