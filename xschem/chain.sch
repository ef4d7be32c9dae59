v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {bias_tree.sym} 0 500 0 0 {name=XBIAS}
C {lab_pin.sym} 0 390 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 610 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 430 0 0 {name=l3 sig_type=std_logic lab=iref}
C {lab_pin.sym} 100 430 0 1 {name=l4 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 100 450 0 1 {name=l5 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 100 470 0 1 {name=l6 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 100 490 0 1 {name=l7 sig_type=std_logic lab=vbgain}
C {lab_pin.sym} 100 510 0 1 {name=l8 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 100 530 0 1 {name=l9 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 100 550 0 1 {name=l10 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 100 570 0 1 {name=l11 sig_type=std_logic lab=vhold1}
C {input_stage.sym} 0 0 0 0 {name=XIN cell=input_stage_qs}
C {lab_pin.sym} 0 -90 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 90 0 1 {name=l13 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -50 0 0 {name=l14 sig_type=std_logic lab=rfin}
C {lab_pin.sym} 100 -50 0 1 {name=l15 sig_type=std_logic lab=rf1}
C {lab_pin.sym} -100 -30 0 0 {name=l16 sig_type=std_logic lab=en}
C {lab_pin.sym} -100 -10 0 0 {name=l17 sig_type=std_logic lab=enb}
C {lab_pin.sym} -100 10 0 0 {name=l18 sig_type=std_logic lab=vbp}
C {lab_pin.sym} -100 30 0 0 {name=l19 sig_type=std_logic lab=dis}
C {lab_pin.sym} -100 50 0 0 {name=l20 sig_type=std_logic lab=vhold1}
C {lab_pin.sym} -100 70 0 0 {name=l20a sig_type=std_logic lab=gin}
C {lab_pin.sym} 100 50 0 1 {name=l20b sig_type=std_logic lab=gin}
C {gain_stage.sym} 400 0 0 0 {name=XG1 cell=gain_stage_qs}
C {lab_pin.sym} 400 -90 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 90 0 1 {name=l22 sig_type=std_logic lab=vss}
C {lab_pin.sym} 300 -50 0 0 {name=l23 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 500 -50 0 1 {name=l24 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 300 -30 0 0 {name=l25 sig_type=std_logic lab=en}
C {lab_pin.sym} 300 -10 0 0 {name=l26 sig_type=std_logic lab=enb}
C {lab_pin.sym} 300 10 0 0 {name=l27 sig_type=std_logic lab=vbgain}
C {lab_pin.sym} 300 30 0 0 {name=l28 sig_type=std_logic lab=dis}
C {lab_pin.sym} 300 50 0 0 {name=l29 sig_type=std_logic lab=vhold}
C {gain_stage.sym} 800 0 0 0 {name=XG2 cell=gain_stage_qs}
C {lab_pin.sym} 800 -90 0 1 {name=l30 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 800 90 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 700 -50 0 0 {name=l32 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 900 -50 0 1 {name=l33 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 700 -30 0 0 {name=l34 sig_type=std_logic lab=en}
C {lab_pin.sym} 700 -10 0 0 {name=l35 sig_type=std_logic lab=enb}
C {lab_pin.sym} 700 10 0 0 {name=l36 sig_type=std_logic lab=vbgain}
C {lab_pin.sym} 700 30 0 0 {name=l37 sig_type=std_logic lab=dis}
C {lab_pin.sym} 700 50 0 0 {name=l38 sig_type=std_logic lab=vhold}
C {gain_stage_out.sym} 1200 0 0 0 {name=XG3 cell=gain_stage_out_qs}
C {lab_pin.sym} 1200 -90 0 1 {name=l39 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1200 90 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1100 -50 0 0 {name=l41 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 1300 -50 0 1 {name=l42 sig_type=std_logic lab=rf4}
C {lab_pin.sym} 1100 -30 0 0 {name=l43 sig_type=std_logic lab=en}
C {lab_pin.sym} 1100 -10 0 0 {name=l44 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1100 10 0 0 {name=l45 sig_type=std_logic lab=vbgain}
C {lab_pin.sym} 1100 30 0 0 {name=l46 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1100 50 0 0 {name=l47 sig_type=std_logic lab=vhold}
C {core.sym} 1600 0 0 0 {name=XCORE}
C {lab_pin.sym} 1600 -130 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1600 130 0 1 {name=l49 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1500 -90 0 0 {name=l50 sig_type=std_logic lab=rf4}
C {lab_pin.sym} 1500 -70 0 0 {name=l51 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 1500 -50 0 0 {name=l52 sig_type=std_logic lab=vthr}
C {lab_pin.sym} 1500 -30 0 0 {name=l53 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1500 -10 0 0 {name=l54 sig_type=std_logic lab=en}
C {lab_pin.sym} 1500 10 0 0 {name=l55 sig_type=std_logic lab=enb}
C {lab_pin.sym} 1500 30 0 0 {name=l56 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1500 50 0 0 {name=l57 sig_type=std_logic lab=smp}
C {lab_pin.sym} 1700 -90 0 1 {name=l58 sig_type=std_logic lab=q}
C {lab_pin.sym} 1700 -70 0 1 {name=l59 sig_type=std_logic lab=qb}
C {lab_pin.sym} 1500 70 0 0 {name=l60 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 1500 90 0 0 {name=l61 sig_type=std_logic lab=vcas}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 500 400 0 0 {name=XDEN VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 400 0 0 {name=l62 sig_type=std_logic lab=en_in}
C {lab_pin.sym} 540 400 0 1 {name=l63 sig_type=std_logic lab=en}
C {sg13g2_stdcells/sg13g2_inv_4.sym} 500 480 0 0 {name=XDENB VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 480 0 0 {name=l64 sig_type=std_logic lab=en_in}
C {lab_pin.sym} 540 480 0 1 {name=l65 sig_type=std_logic lab=enb}
C {sg13g2_stdcells/sg13g2_buf_4.sym} 500 560 0 0 {name=XDDIS VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 560 0 0 {name=l66 sig_type=std_logic lab=dis_in}
C {lab_pin.sym} 540 560 0 1 {name=l67 sig_type=std_logic lab=dis}
C {sg13g2_stdcells/sg13g2_buf_2.sym} 500 640 0 0 {name=XDSMP VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 640 0 0 {name=l68 sig_type=std_logic lab=smp_in}
C {lab_pin.sym} 540 640 0 1 {name=l69 sig_type=std_logic lab=smp}
C {sg13g2_stdcells/sg13g2_buf_1.sym} 500 720 0 0 {name=XDOUT VDD=vdd VSS=vss prefix=sg13g2_}
C {lab_pin.sym} 460 720 0 0 {name=l70 sig_type=std_logic lab=q}
C {lab_pin.sym} 540 720 0 1 {name=l71 sig_type=std_logic lab=dout}
C {capa.sym} 800 500 0 0 {name=Cw_en m=1 value=76f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 800 470 0 1 {name=l72 sig_type=std_logic lab=en}
C {lab_pin.sym} 800 530 0 1 {name=l73 sig_type=std_logic lab=vss}
C {capa.sym} 900 500 0 0 {name=Cw_enb m=1 value=75f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 900 470 0 1 {name=l74 sig_type=std_logic lab=enb}
C {lab_pin.sym} 900 530 0 1 {name=l75 sig_type=std_logic lab=vss}
C {capa.sym} 1000 500 0 0 {name=Cw_dis m=1 value=69f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1000 470 0 1 {name=l76 sig_type=std_logic lab=dis}
C {lab_pin.sym} 1000 530 0 1 {name=l77 sig_type=std_logic lab=vss}
C {capa.sym} 1100 500 0 0 {name=Cw_smp m=1 value=8.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1100 470 0 1 {name=l78 sig_type=std_logic lab=smp}
C {lab_pin.sym} 1100 530 0 1 {name=l79 sig_type=std_logic lab=vss}
C {capa.sym} 1200 500 0 0 {name=Cw_rf1 m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1200 470 0 1 {name=l80 sig_type=std_logic lab=rf1}
C {lab_pin.sym} 1200 530 0 1 {name=l81 sig_type=std_logic lab=vss}
C {capa.sym} 1300 500 0 0 {name=Cw_rf2 m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1300 470 0 1 {name=l82 sig_type=std_logic lab=rf2}
C {lab_pin.sym} 1300 530 0 1 {name=l83 sig_type=std_logic lab=vss}
C {capa.sym} 1400 500 0 0 {name=Cw_rf3 m=1 value=1.2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 470 0 1 {name=l84 sig_type=std_logic lab=rf3}
C {lab_pin.sym} 1400 530 0 1 {name=l85 sig_type=std_logic lab=vss}
C {capa.sym} 1500 500 0 0 {name=Cw_rf4 m=1 value=5.5f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1500 470 0 1 {name=l86 sig_type=std_logic lab=rf4}
C {lab_pin.sym} 1500 530 0 1 {name=l87 sig_type=std_logic lab=vss}
C {capa.sym} 1600 500 0 0 {name=Cw_gin m=1 value=0.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1600 470 0 1 {name=l88 sig_type=std_logic lab=gin}
C {lab_pin.sym} 1600 530 0 1 {name=l89 sig_type=std_logic lab=vss}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=rfin}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=iref}
C {opin.sym} -400 -40 0 0 {name=p5 lab=vbdet}
C {ipin.sym} -400 0 0 0 {name=p6 lab=vthr}
C {ipin.sym} -400 40 0 0 {name=p7 lab=en_in}
C {ipin.sym} -400 80 0 0 {name=p8 lab=dis_in}
C {ipin.sym} -400 120 0 0 {name=p9 lab=smp_in}
C {opin.sym} -400 160 0 0 {name=p10 lab=dout}
C {capa.sym} 1700 500 0 0 {name=Cw_vbp m=1 value=77f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1700 470 0 1 {name=l90 sig_type=std_logic lab=vbp}
C {lab_pin.sym} 1700 530 0 1 {name=l91 sig_type=std_logic lab=vss}
C {capa.sym} 1800 500 0 0 {name=Cw_vbgain m=1 value=80f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1800 470 0 1 {name=l92 sig_type=std_logic lab=vbgain}
C {lab_pin.sym} 1800 530 0 1 {name=l93 sig_type=std_logic lab=vss}
C {capa.sym} 1900 500 0 0 {name=Cw_vbn m=1 value=83f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1900 470 0 1 {name=l94 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 1900 530 0 1 {name=l95 sig_type=std_logic lab=vss}
C {capa.sym} 2000 500 0 0 {name=Cw_vbdet m=1 value=83f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2000 470 0 1 {name=l96 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 2000 530 0 1 {name=l97 sig_type=std_logic lab=vss}
C {capa.sym} 2100 500 0 0 {name=Cw_vcas m=1 value=91f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2100 470 0 1 {name=l98 sig_type=std_logic lab=vcas}
C {lab_pin.sym} 2100 530 0 1 {name=l99 sig_type=std_logic lab=vss}
C {capa.sym} 2200 500 0 0 {name=Cw_vpark m=1 value=87f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2200 470 0 1 {name=l100 sig_type=std_logic lab=vpark}
C {lab_pin.sym} 2200 530 0 1 {name=l101 sig_type=std_logic lab=vss}
C {capa.sym} 2300 500 0 0 {name=Cw_vhold m=1 value=90f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2300 470 0 1 {name=l102 sig_type=std_logic lab=vhold}
C {lab_pin.sym} 2300 530 0 1 {name=l103 sig_type=std_logic lab=vss}
C {capa.sym} 2400 500 0 0 {name=Cw_vhold1 m=1 value=67f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2400 470 0 1 {name=l104 sig_type=std_logic lab=vhold1}
C {lab_pin.sym} 2400 530 0 1 {name=l105 sig_type=std_logic lab=vss}
C {capa.sym} 2500 500 0 0 {name=Cc_vbdet_en m=1 value=2.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2500 470 0 1 {name=l106 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 2500 530 0 1 {name=l107 sig_type=std_logic lab=en}
C {capa.sym} 2600 500 0 0 {name=Cc_vbdet_enb m=1 value=2.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2600 470 0 1 {name=l108 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 2600 530 0 1 {name=l109 sig_type=std_logic lab=enb}
C {capa.sym} 2700 500 0 0 {name=Cc_vbdet_dis m=1 value=2.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2700 470 0 1 {name=l110 sig_type=std_logic lab=vbdet}
C {lab_pin.sym} 2700 530 0 1 {name=l111 sig_type=std_logic lab=dis}
C {capa.sym} 2800 500 0 0 {name=Cc_vbgain_en m=1 value=1.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2800 470 0 1 {name=l112 sig_type=std_logic lab=vbgain}
C {lab_pin.sym} 2800 530 0 1 {name=l113 sig_type=std_logic lab=en}
C {capa.sym} 2900 500 0 0 {name=Cc_vbgain_enb m=1 value=1.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 2900 470 0 1 {name=l114 sig_type=std_logic lab=vbgain}
C {lab_pin.sym} 2900 530 0 1 {name=l115 sig_type=std_logic lab=enb}
C {capa.sym} 3000 500 0 0 {name=Cc_vbgain_dis m=1 value=1.3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3000 470 0 1 {name=l116 sig_type=std_logic lab=vbgain}
C {lab_pin.sym} 3000 530 0 1 {name=l117 sig_type=std_logic lab=dis}
C {capa.sym} 3100 500 0 0 {name=Cc_vbn_en m=1 value=2.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3100 470 0 1 {name=l118 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3100 530 0 1 {name=l119 sig_type=std_logic lab=en}
C {capa.sym} 3200 500 0 0 {name=Cc_vbn_enb m=1 value=2.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3200 470 0 1 {name=l120 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3200 530 0 1 {name=l121 sig_type=std_logic lab=enb}
C {capa.sym} 3300 500 0 0 {name=Cc_vbn_dis m=1 value=2.1f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 3300 470 0 1 {name=l122 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 3300 530 0 1 {name=l123 sig_type=std_logic lab=dis}
