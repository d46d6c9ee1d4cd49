v {xschem version=3.4.7 file_version=1.2 written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -400 0 0 {name=p1 lab=VB}
C {devices/ipin.sym} 40 -370 0 0 {name=p2 lab=VCAS}
C {devices/ipin.sym} 40 -340 0 0 {name=p3 lab=F1}
C {devices/ipin.sym} 40 -310 0 0 {name=p4 lab=F1B}
C {devices/ipin.sym} 40 -280 0 0 {name=p5 lab=F2}
C {devices/ipin.sym} 40 -250 0 0 {name=p6 lab=F2B}
C {devices/ipin.sym} 40 -220 0 0 {name=p7 lab=F4}
C {devices/ipin.sym} 40 -190 0 0 {name=p8 lab=F4B}
C {devices/ipin.sym} 40 -160 0 0 {name=p9 lab=C1}
C {devices/ipin.sym} 40 -130 0 0 {name=p10 lab=CB1}
C {devices/ipin.sym} 40 -100 0 0 {name=p11 lab=C2}
C {devices/ipin.sym} 40 -70 0 0 {name=p12 lab=CB2}
C {devices/ipin.sym} 40 -40 0 0 {name=p13 lab=C3}
C {devices/ipin.sym} 40 -10 0 0 {name=p14 lab=CB3}
C {devices/ipin.sym} 40 20 0 0 {name=p15 lab=C4}
C {devices/ipin.sym} 40 50 0 0 {name=p16 lab=CB4}
C {devices/ipin.sym} 40 80 0 0 {name=p17 lab=C5}
C {devices/ipin.sym} 40 110 0 0 {name=p18 lab=CB5}
C {devices/ipin.sym} 40 140 0 0 {name=p19 lab=C6}
C {devices/ipin.sym} 40 170 0 0 {name=p20 lab=CB6}
C {devices/ipin.sym} 40 200 0 0 {name=p21 lab=C7}
C {devices/ipin.sym} 40 230 0 0 {name=p22 lab=CB7}
C {devices/ipin.sym} 40 260 0 0 {name=p23 lab=C8}
C {devices/ipin.sym} 40 290 0 0 {name=p24 lab=CB8}
C {devices/ipin.sym} 40 320 0 0 {name=p25 lab=C9}
C {devices/ipin.sym} 40 350 0 0 {name=p26 lab=CB9}
C {devices/ipin.sym} 40 380 0 0 {name=p27 lab=C10}
C {devices/ipin.sym} 40 410 0 0 {name=p28 lab=CB10}
C {devices/ipin.sym} 40 440 0 0 {name=p29 lab=C11}
C {devices/ipin.sym} 40 470 0 0 {name=p30 lab=CB11}
C {devices/ipin.sym} 40 500 0 0 {name=p31 lab=C12}
C {devices/ipin.sym} 40 530 0 0 {name=p32 lab=CB12}
C {devices/ipin.sym} 40 560 0 0 {name=p33 lab=C13}
C {devices/ipin.sym} 40 590 0 0 {name=p34 lab=CB13}
C {devices/ipin.sym} 40 620 0 0 {name=p35 lab=C14}
C {devices/ipin.sym} 40 650 0 0 {name=p36 lab=CB14}
C {devices/ipin.sym} 40 680 0 0 {name=p37 lab=C15}
C {devices/ipin.sym} 40 710 0 0 {name=p38 lab=CB15}
C {devices/ipin.sym} 40 740 0 0 {name=p39 lab=C16}
C {devices/ipin.sym} 40 770 0 0 {name=p40 lab=CB16}
C {devices/ipin.sym} 40 800 0 0 {name=p41 lab=C17}
C {devices/ipin.sym} 40 830 0 0 {name=p42 lab=CB17}
C {devices/ipin.sym} 40 860 0 0 {name=p43 lab=C18}
C {devices/ipin.sym} 40 890 0 0 {name=p44 lab=CB18}
C {devices/ipin.sym} 40 920 0 0 {name=p45 lab=C19}
C {devices/ipin.sym} 40 950 0 0 {name=p46 lab=CB19}
C {devices/ipin.sym} 40 980 0 0 {name=p47 lab=C20}
C {devices/ipin.sym} 40 1010 0 0 {name=p48 lab=CB20}
C {devices/ipin.sym} 40 1040 0 0 {name=p49 lab=C21}
C {devices/ipin.sym} 40 1070 0 0 {name=p50 lab=CB21}
C {devices/ipin.sym} 40 1100 0 0 {name=p51 lab=C22}
C {devices/ipin.sym} 40 1130 0 0 {name=p52 lab=CB22}
C {devices/ipin.sym} 40 1160 0 0 {name=p53 lab=C23}
C {devices/ipin.sym} 40 1190 0 0 {name=p54 lab=CB23}
C {devices/ipin.sym} 40 1220 0 0 {name=p55 lab=C24}
C {devices/ipin.sym} 40 1250 0 0 {name=p56 lab=CB24}
C {devices/ipin.sym} 40 1280 0 0 {name=p57 lab=C25}
C {devices/ipin.sym} 40 1310 0 0 {name=p58 lab=CB25}
C {devices/ipin.sym} 40 1340 0 0 {name=p59 lab=C26}
C {devices/ipin.sym} 40 1370 0 0 {name=p60 lab=CB26}
C {devices/ipin.sym} 40 1400 0 0 {name=p61 lab=C27}
C {devices/ipin.sym} 40 1430 0 0 {name=p62 lab=CB27}
C {devices/ipin.sym} 40 1460 0 0 {name=p63 lab=C28}
C {devices/ipin.sym} 40 1490 0 0 {name=p64 lab=CB28}
C {devices/ipin.sym} 40 1520 0 0 {name=p65 lab=C29}
C {devices/ipin.sym} 40 1550 0 0 {name=p66 lab=CB29}
C {devices/ipin.sym} 40 1580 0 0 {name=p67 lab=C30}
C {devices/ipin.sym} 40 1610 0 0 {name=p68 lab=CB30}
C {devices/ipin.sym} 40 1640 0 0 {name=p69 lab=C31}
C {devices/ipin.sym} 40 1670 0 0 {name=p70 lab=CB31}
C {devices/opin.sym} 40 1700 0 0 {name=p71 lab=FINE}
C {devices/opin.sym} 40 1730 0 0 {name=p72 lab=OUT}
C {devices/iopin.sym} 40 1760 0 0 {name=p73 lab=VDD}
C {devices/iopin.sym} 40 1790 0 0 {name=p74 lab=VSS}
C {trim8_dummy.sym} 400 0 0 0 {name=XD0_0}
C {devices/lab_pin.sym} 500 0 0 1 {name=l1 lab=VSS}
C {trim8_dummy.sym} 760 0 0 0 {name=XD0_1}
C {devices/lab_pin.sym} 860 0 0 1 {name=l2 lab=VSS}
C {trim8_dummy.sym} 1120 0 0 0 {name=XD0_2}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l3 lab=VSS}
C {trim8_dummy.sym} 1480 0 0 0 {name=XD0_3}
C {devices/lab_pin.sym} 1580 0 0 1 {name=l4 lab=VSS}
C {trim8_dummy.sym} 1840 0 0 0 {name=XD0_4}
C {devices/lab_pin.sym} 1940 0 0 1 {name=l5 lab=VSS}
C {trim8_dummy.sym} 2200 0 0 0 {name=XD0_5}
C {devices/lab_pin.sym} 2300 0 0 1 {name=l6 lab=VSS}
C {trim8_dummy.sym} 400 200 0 0 {name=XD1_0}
C {devices/lab_pin.sym} 500 200 0 1 {name=l7 lab=VSS}
C {trim8_unit.sym} 760 200 0 0 {name=XC27}
C {devices/lab_pin.sym} 660 200 0 0 {name=l8 lab=VB}
C {devices/lab_pin.sym} 660 220 0 0 {name=l9 lab=VCAS}
C {devices/lab_pin.sym} 660 240 0 0 {name=l10 lab=C27}
C {devices/lab_pin.sym} 660 260 0 0 {name=l11 lab=CB27}
C {devices/lab_pin.sym} 860 200 0 1 {name=l12 lab=OUT}
C {devices/lab_pin.sym} 860 220 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 860 240 0 1 {name=l14 lab=VSS}
C {trim8_unit.sym} 1120 200 0 0 {name=XC3}
C {devices/lab_pin.sym} 1020 200 0 0 {name=l15 lab=VB}
C {devices/lab_pin.sym} 1020 220 0 0 {name=l16 lab=VCAS}
C {devices/lab_pin.sym} 1020 240 0 0 {name=l17 lab=C3}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l18 lab=CB3}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l19 lab=OUT}
C {devices/lab_pin.sym} 1220 220 0 1 {name=l20 lab=VDD}
C {devices/lab_pin.sym} 1220 240 0 1 {name=l21 lab=VSS}
C {trim8_unit.sym} 1480 200 0 0 {name=XC12}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l22 lab=VB}
C {devices/lab_pin.sym} 1380 220 0 0 {name=l23 lab=VCAS}
C {devices/lab_pin.sym} 1380 240 0 0 {name=l24 lab=C12}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l25 lab=CB12}
C {devices/lab_pin.sym} 1580 200 0 1 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 1580 220 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 1580 240 0 1 {name=l28 lab=VSS}
C {trim8_unit.sym} 1840 200 0 0 {name=XC24}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l29 lab=VB}
C {devices/lab_pin.sym} 1740 220 0 0 {name=l30 lab=VCAS}
C {devices/lab_pin.sym} 1740 240 0 0 {name=l31 lab=C24}
C {devices/lab_pin.sym} 1740 260 0 0 {name=l32 lab=CB24}
C {devices/lab_pin.sym} 1940 200 0 1 {name=l33 lab=OUT}
C {devices/lab_pin.sym} 1940 220 0 1 {name=l34 lab=VDD}
C {devices/lab_pin.sym} 1940 240 0 1 {name=l35 lab=VSS}
C {trim8_dummy.sym} 2200 200 0 0 {name=XD1_5}
C {devices/lab_pin.sym} 2300 200 0 1 {name=l36 lab=VSS}
C {trim8_dummy.sym} 400 400 0 0 {name=XD2_0}
C {devices/lab_pin.sym} 500 400 0 1 {name=l37 lab=VSS}
C {trim8_dummy.sym} 760 400 0 0 {name=XD2_1}
C {devices/lab_pin.sym} 860 400 0 1 {name=l38 lab=VSS}
C {trim8_unit.sym} 1120 400 0 0 {name=XC7}
C {devices/lab_pin.sym} 1020 400 0 0 {name=l39 lab=VB}
C {devices/lab_pin.sym} 1020 420 0 0 {name=l40 lab=VCAS}
C {devices/lab_pin.sym} 1020 440 0 0 {name=l41 lab=C7}
C {devices/lab_pin.sym} 1020 460 0 0 {name=l42 lab=CB7}
C {devices/lab_pin.sym} 1220 400 0 1 {name=l43 lab=OUT}
C {devices/lab_pin.sym} 1220 420 0 1 {name=l44 lab=VDD}
C {devices/lab_pin.sym} 1220 440 0 1 {name=l45 lab=VSS}
C {trim8_unit.sym} 1480 400 0 0 {name=XC10}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l46 lab=VB}
C {devices/lab_pin.sym} 1380 420 0 0 {name=l47 lab=VCAS}
C {devices/lab_pin.sym} 1380 440 0 0 {name=l48 lab=C10}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l49 lab=CB10}
C {devices/lab_pin.sym} 1580 400 0 1 {name=l50 lab=OUT}
C {devices/lab_pin.sym} 1580 420 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1580 440 0 1 {name=l52 lab=VSS}
C {trim8_unit.sym} 1840 400 0 0 {name=XC30}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l53 lab=VB}
C {devices/lab_pin.sym} 1740 420 0 0 {name=l54 lab=VCAS}
C {devices/lab_pin.sym} 1740 440 0 0 {name=l55 lab=C30}
C {devices/lab_pin.sym} 1740 460 0 0 {name=l56 lab=CB30}
C {devices/lab_pin.sym} 1940 400 0 1 {name=l57 lab=OUT}
C {devices/lab_pin.sym} 1940 420 0 1 {name=l58 lab=VDD}
C {devices/lab_pin.sym} 1940 440 0 1 {name=l59 lab=VSS}
C {trim8_dummy.sym} 2200 400 0 0 {name=XD2_5}
C {devices/lab_pin.sym} 2300 400 0 1 {name=l60 lab=VSS}
C {trim8_dummy.sym} 400 600 0 0 {name=XD3_0}
C {devices/lab_pin.sym} 500 600 0 1 {name=l61 lab=VSS}
C {trim8_unit.sym} 760 600 0 0 {name=XC1}
C {devices/lab_pin.sym} 660 600 0 0 {name=l62 lab=VB}
C {devices/lab_pin.sym} 660 620 0 0 {name=l63 lab=VCAS}
C {devices/lab_pin.sym} 660 640 0 0 {name=l64 lab=C1}
C {devices/lab_pin.sym} 660 660 0 0 {name=l65 lab=CB1}
C {devices/lab_pin.sym} 860 600 0 1 {name=l66 lab=OUT}
C {devices/lab_pin.sym} 860 620 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 860 640 0 1 {name=l68 lab=VSS}
C {trim8_unit.sym} 1120 600 0 0 {name=XC5}
C {devices/lab_pin.sym} 1020 600 0 0 {name=l69 lab=VB}
C {devices/lab_pin.sym} 1020 620 0 0 {name=l70 lab=VCAS}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l71 lab=C5}
C {devices/lab_pin.sym} 1020 660 0 0 {name=l72 lab=CB5}
C {devices/lab_pin.sym} 1220 600 0 1 {name=l73 lab=OUT}
C {devices/lab_pin.sym} 1220 620 0 1 {name=l74 lab=VDD}
C {devices/lab_pin.sym} 1220 640 0 1 {name=l75 lab=VSS}
C {trim8_unit.sym} 1480 600 0 0 {name=XC14}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l76 lab=VB}
C {devices/lab_pin.sym} 1380 620 0 0 {name=l77 lab=VCAS}
C {devices/lab_pin.sym} 1380 640 0 0 {name=l78 lab=C14}
C {devices/lab_pin.sym} 1380 660 0 0 {name=l79 lab=CB14}
C {devices/lab_pin.sym} 1580 600 0 1 {name=l80 lab=OUT}
C {devices/lab_pin.sym} 1580 620 0 1 {name=l81 lab=VDD}
C {devices/lab_pin.sym} 1580 640 0 1 {name=l82 lab=VSS}
C {trim8_unit.sym} 1840 600 0 0 {name=XC18}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l83 lab=VB}
C {devices/lab_pin.sym} 1740 620 0 0 {name=l84 lab=VCAS}
C {devices/lab_pin.sym} 1740 640 0 0 {name=l85 lab=C18}
C {devices/lab_pin.sym} 1740 660 0 0 {name=l86 lab=CB18}
C {devices/lab_pin.sym} 1940 600 0 1 {name=l87 lab=OUT}
C {devices/lab_pin.sym} 1940 620 0 1 {name=l88 lab=VDD}
C {devices/lab_pin.sym} 1940 640 0 1 {name=l89 lab=VSS}
C {trim8_dummy.sym} 2200 600 0 0 {name=XD3_5}
C {devices/lab_pin.sym} 2300 600 0 1 {name=l90 lab=VSS}
C {trim8_dummy.sym} 400 800 0 0 {name=XD4_0}
C {devices/lab_pin.sym} 500 800 0 1 {name=l91 lab=VSS}
C {trim8_unit.sym} 760 800 0 0 {name=XC21}
C {devices/lab_pin.sym} 660 800 0 0 {name=l92 lab=VB}
C {devices/lab_pin.sym} 660 820 0 0 {name=l93 lab=VCAS}
C {devices/lab_pin.sym} 660 840 0 0 {name=l94 lab=C21}
C {devices/lab_pin.sym} 660 860 0 0 {name=l95 lab=CB21}
C {devices/lab_pin.sym} 860 800 0 1 {name=l96 lab=OUT}
C {devices/lab_pin.sym} 860 820 0 1 {name=l97 lab=VDD}
C {devices/lab_pin.sym} 860 840 0 1 {name=l98 lab=VSS}
C {trim8_unit.sym} 1120 800 0 0 {name=XF2_1}
C {devices/lab_pin.sym} 1020 800 0 0 {name=l99 lab=VB}
C {devices/lab_pin.sym} 1020 820 0 0 {name=l100 lab=VCAS}
C {devices/lab_pin.sym} 1020 840 0 0 {name=l101 lab=F2}
C {devices/lab_pin.sym} 1020 860 0 0 {name=l102 lab=F2B}
C {devices/lab_pin.sym} 1220 800 0 1 {name=l103 lab=FINE}
C {devices/lab_pin.sym} 1220 820 0 1 {name=l104 lab=VDD}
C {devices/lab_pin.sym} 1220 840 0 1 {name=l105 lab=VSS}
C {trim8_unit.sym} 1480 800 0 0 {name=XF1_1}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l106 lab=VB}
C {devices/lab_pin.sym} 1380 820 0 0 {name=l107 lab=VCAS}
C {devices/lab_pin.sym} 1380 840 0 0 {name=l108 lab=F1}
C {devices/lab_pin.sym} 1380 860 0 0 {name=l109 lab=F1B}
C {devices/lab_pin.sym} 1580 800 0 1 {name=l110 lab=FINE}
C {devices/lab_pin.sym} 1580 820 0 1 {name=l111 lab=VDD}
C {devices/lab_pin.sym} 1580 840 0 1 {name=l112 lab=VSS}
C {trim8_unit.sym} 1840 800 0 0 {name=XC16}
C {devices/lab_pin.sym} 1740 800 0 0 {name=l113 lab=VB}
C {devices/lab_pin.sym} 1740 820 0 0 {name=l114 lab=VCAS}
C {devices/lab_pin.sym} 1740 840 0 0 {name=l115 lab=C16}
C {devices/lab_pin.sym} 1740 860 0 0 {name=l116 lab=CB16}
C {devices/lab_pin.sym} 1940 800 0 1 {name=l117 lab=OUT}
C {devices/lab_pin.sym} 1940 820 0 1 {name=l118 lab=VDD}
C {devices/lab_pin.sym} 1940 840 0 1 {name=l119 lab=VSS}
C {trim8_dummy.sym} 2200 800 0 0 {name=XD4_5}
C {devices/lab_pin.sym} 2300 800 0 1 {name=l120 lab=VSS}
C {trim8_dummy.sym} 400 1000 0 0 {name=XD5_0}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l121 lab=VSS}
C {trim8_unit.sym} 760 1000 0 0 {name=XC23}
C {devices/lab_pin.sym} 660 1000 0 0 {name=l122 lab=VB}
C {devices/lab_pin.sym} 660 1020 0 0 {name=l123 lab=VCAS}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l124 lab=C23}
C {devices/lab_pin.sym} 660 1060 0 0 {name=l125 lab=CB23}
C {devices/lab_pin.sym} 860 1000 0 1 {name=l126 lab=OUT}
C {devices/lab_pin.sym} 860 1020 0 1 {name=l127 lab=VDD}
C {devices/lab_pin.sym} 860 1040 0 1 {name=l128 lab=VSS}
C {trim8_unit.sym} 1120 1000 0 0 {name=XF4_1}
C {devices/lab_pin.sym} 1020 1000 0 0 {name=l129 lab=VB}
C {devices/lab_pin.sym} 1020 1020 0 0 {name=l130 lab=VCAS}
C {devices/lab_pin.sym} 1020 1040 0 0 {name=l131 lab=F4}
C {devices/lab_pin.sym} 1020 1060 0 0 {name=l132 lab=F4B}
C {devices/lab_pin.sym} 1220 1000 0 1 {name=l133 lab=FINE}
C {devices/lab_pin.sym} 1220 1020 0 1 {name=l134 lab=VDD}
C {devices/lab_pin.sym} 1220 1040 0 1 {name=l135 lab=VSS}
C {trim8_unit.sym} 1480 1000 0 0 {name=XF4_2}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l136 lab=VB}
C {devices/lab_pin.sym} 1380 1020 0 0 {name=l137 lab=VCAS}
C {devices/lab_pin.sym} 1380 1040 0 0 {name=l138 lab=F4}
C {devices/lab_pin.sym} 1380 1060 0 0 {name=l139 lab=F4B}
C {devices/lab_pin.sym} 1580 1000 0 1 {name=l140 lab=FINE}
C {devices/lab_pin.sym} 1580 1020 0 1 {name=l141 lab=VDD}
C {devices/lab_pin.sym} 1580 1040 0 1 {name=l142 lab=VSS}
C {trim8_unit.sym} 1840 1000 0 0 {name=XC8}
C {devices/lab_pin.sym} 1740 1000 0 0 {name=l143 lab=VB}
C {devices/lab_pin.sym} 1740 1020 0 0 {name=l144 lab=VCAS}
C {devices/lab_pin.sym} 1740 1040 0 0 {name=l145 lab=C8}
C {devices/lab_pin.sym} 1740 1060 0 0 {name=l146 lab=CB8}
C {devices/lab_pin.sym} 1940 1000 0 1 {name=l147 lab=OUT}
C {devices/lab_pin.sym} 1940 1020 0 1 {name=l148 lab=VDD}
C {devices/lab_pin.sym} 1940 1040 0 1 {name=l149 lab=VSS}
C {trim8_dummy.sym} 2200 1000 0 0 {name=XD5_5}
C {devices/lab_pin.sym} 2300 1000 0 1 {name=l150 lab=VSS}
C {trim8_dummy.sym} 400 1200 0 0 {name=XD6_0}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l151 lab=VSS}
C {trim8_unit.sym} 760 1200 0 0 {name=XC19}
C {devices/lab_pin.sym} 660 1200 0 0 {name=l152 lab=VB}
C {devices/lab_pin.sym} 660 1220 0 0 {name=l153 lab=VCAS}
C {devices/lab_pin.sym} 660 1240 0 0 {name=l154 lab=C19}
C {devices/lab_pin.sym} 660 1260 0 0 {name=l155 lab=CB19}
C {devices/lab_pin.sym} 860 1200 0 1 {name=l156 lab=OUT}
C {devices/lab_pin.sym} 860 1220 0 1 {name=l157 lab=VDD}
C {devices/lab_pin.sym} 860 1240 0 1 {name=l158 lab=VSS}
C {trim8_unit.sym} 1120 1200 0 0 {name=XF4_3}
C {devices/lab_pin.sym} 1020 1200 0 0 {name=l159 lab=VB}
C {devices/lab_pin.sym} 1020 1220 0 0 {name=l160 lab=VCAS}
C {devices/lab_pin.sym} 1020 1240 0 0 {name=l161 lab=F4}
C {devices/lab_pin.sym} 1020 1260 0 0 {name=l162 lab=F4B}
C {devices/lab_pin.sym} 1220 1200 0 1 {name=l163 lab=FINE}
C {devices/lab_pin.sym} 1220 1220 0 1 {name=l164 lab=VDD}
C {devices/lab_pin.sym} 1220 1240 0 1 {name=l165 lab=VSS}
C {trim8_unit.sym} 1480 1200 0 0 {name=XF4_4}
C {devices/lab_pin.sym} 1380 1200 0 0 {name=l166 lab=VB}
C {devices/lab_pin.sym} 1380 1220 0 0 {name=l167 lab=VCAS}
C {devices/lab_pin.sym} 1380 1240 0 0 {name=l168 lab=F4}
C {devices/lab_pin.sym} 1380 1260 0 0 {name=l169 lab=F4B}
C {devices/lab_pin.sym} 1580 1200 0 1 {name=l170 lab=FINE}
C {devices/lab_pin.sym} 1580 1220 0 1 {name=l171 lab=VDD}
C {devices/lab_pin.sym} 1580 1240 0 1 {name=l172 lab=VSS}
C {trim8_unit.sym} 1840 1200 0 0 {name=XC28}
C {devices/lab_pin.sym} 1740 1200 0 0 {name=l173 lab=VB}
C {devices/lab_pin.sym} 1740 1220 0 0 {name=l174 lab=VCAS}
C {devices/lab_pin.sym} 1740 1240 0 0 {name=l175 lab=C28}
C {devices/lab_pin.sym} 1740 1260 0 0 {name=l176 lab=CB28}
C {devices/lab_pin.sym} 1940 1200 0 1 {name=l177 lab=OUT}
C {devices/lab_pin.sym} 1940 1220 0 1 {name=l178 lab=VDD}
C {devices/lab_pin.sym} 1940 1240 0 1 {name=l179 lab=VSS}
C {trim8_dummy.sym} 2200 1200 0 0 {name=XD6_5}
C {devices/lab_pin.sym} 2300 1200 0 1 {name=l180 lab=VSS}
C {trim8_dummy.sym} 400 1400 0 0 {name=XD7_0}
C {devices/lab_pin.sym} 500 1400 0 1 {name=l181 lab=VSS}
C {trim8_unit.sym} 760 1400 0 0 {name=XC15}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l182 lab=VB}
C {devices/lab_pin.sym} 660 1420 0 0 {name=l183 lab=VCAS}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l184 lab=C15}
C {devices/lab_pin.sym} 660 1460 0 0 {name=l185 lab=CB15}
C {devices/lab_pin.sym} 860 1400 0 1 {name=l186 lab=OUT}
C {devices/lab_pin.sym} 860 1420 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 860 1440 0 1 {name=l188 lab=VSS}
C {trim8_unit.sym} 1120 1400 0 0 {name=XC29}
C {devices/lab_pin.sym} 1020 1400 0 0 {name=l189 lab=VB}
C {devices/lab_pin.sym} 1020 1420 0 0 {name=l190 lab=VCAS}
C {devices/lab_pin.sym} 1020 1440 0 0 {name=l191 lab=C29}
C {devices/lab_pin.sym} 1020 1460 0 0 {name=l192 lab=CB29}
C {devices/lab_pin.sym} 1220 1400 0 1 {name=l193 lab=OUT}
C {devices/lab_pin.sym} 1220 1420 0 1 {name=l194 lab=VDD}
C {devices/lab_pin.sym} 1220 1440 0 1 {name=l195 lab=VSS}
C {trim8_unit.sym} 1480 1400 0 0 {name=XF2_2}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l196 lab=VB}
C {devices/lab_pin.sym} 1380 1420 0 0 {name=l197 lab=VCAS}
C {devices/lab_pin.sym} 1380 1440 0 0 {name=l198 lab=F2}
C {devices/lab_pin.sym} 1380 1460 0 0 {name=l199 lab=F2B}
C {devices/lab_pin.sym} 1580 1400 0 1 {name=l200 lab=FINE}
C {devices/lab_pin.sym} 1580 1420 0 1 {name=l201 lab=VDD}
C {devices/lab_pin.sym} 1580 1440 0 1 {name=l202 lab=VSS}
C {trim8_unit.sym} 1840 1400 0 0 {name=XC20}
C {devices/lab_pin.sym} 1740 1400 0 0 {name=l203 lab=VB}
C {devices/lab_pin.sym} 1740 1420 0 0 {name=l204 lab=VCAS}
C {devices/lab_pin.sym} 1740 1440 0 0 {name=l205 lab=C20}
C {devices/lab_pin.sym} 1740 1460 0 0 {name=l206 lab=CB20}
C {devices/lab_pin.sym} 1940 1400 0 1 {name=l207 lab=OUT}
C {devices/lab_pin.sym} 1940 1420 0 1 {name=l208 lab=VDD}
C {devices/lab_pin.sym} 1940 1440 0 1 {name=l209 lab=VSS}
C {trim8_dummy.sym} 2200 1400 0 0 {name=XD7_5}
C {devices/lab_pin.sym} 2300 1400 0 1 {name=l210 lab=VSS}
C {trim8_dummy.sym} 400 1600 0 0 {name=XD8_0}
C {devices/lab_pin.sym} 500 1600 0 1 {name=l211 lab=VSS}
C {trim8_unit.sym} 760 1600 0 0 {name=XC17}
C {devices/lab_pin.sym} 660 1600 0 0 {name=l212 lab=VB}
C {devices/lab_pin.sym} 660 1620 0 0 {name=l213 lab=VCAS}
C {devices/lab_pin.sym} 660 1640 0 0 {name=l214 lab=C17}
C {devices/lab_pin.sym} 660 1660 0 0 {name=l215 lab=CB17}
C {devices/lab_pin.sym} 860 1600 0 1 {name=l216 lab=OUT}
C {devices/lab_pin.sym} 860 1620 0 1 {name=l217 lab=VDD}
C {devices/lab_pin.sym} 860 1640 0 1 {name=l218 lab=VSS}
C {trim8_unit.sym} 1120 1600 0 0 {name=XC25}
C {devices/lab_pin.sym} 1020 1600 0 0 {name=l219 lab=VB}
C {devices/lab_pin.sym} 1020 1620 0 0 {name=l220 lab=VCAS}
C {devices/lab_pin.sym} 1020 1640 0 0 {name=l221 lab=C25}
C {devices/lab_pin.sym} 1020 1660 0 0 {name=l222 lab=CB25}
C {devices/lab_pin.sym} 1220 1600 0 1 {name=l223 lab=OUT}
C {devices/lab_pin.sym} 1220 1620 0 1 {name=l224 lab=VDD}
C {devices/lab_pin.sym} 1220 1640 0 1 {name=l225 lab=VSS}
C {trim8_unit.sym} 1480 1600 0 0 {name=XC26}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l226 lab=VB}
C {devices/lab_pin.sym} 1380 1620 0 0 {name=l227 lab=VCAS}
C {devices/lab_pin.sym} 1380 1640 0 0 {name=l228 lab=C26}
C {devices/lab_pin.sym} 1380 1660 0 0 {name=l229 lab=CB26}
C {devices/lab_pin.sym} 1580 1600 0 1 {name=l230 lab=OUT}
C {devices/lab_pin.sym} 1580 1620 0 1 {name=l231 lab=VDD}
C {devices/lab_pin.sym} 1580 1640 0 1 {name=l232 lab=VSS}
C {trim8_unit.sym} 1840 1600 0 0 {name=XC22}
C {devices/lab_pin.sym} 1740 1600 0 0 {name=l233 lab=VB}
C {devices/lab_pin.sym} 1740 1620 0 0 {name=l234 lab=VCAS}
C {devices/lab_pin.sym} 1740 1640 0 0 {name=l235 lab=C22}
C {devices/lab_pin.sym} 1740 1660 0 0 {name=l236 lab=CB22}
C {devices/lab_pin.sym} 1940 1600 0 1 {name=l237 lab=OUT}
C {devices/lab_pin.sym} 1940 1620 0 1 {name=l238 lab=VDD}
C {devices/lab_pin.sym} 1940 1640 0 1 {name=l239 lab=VSS}
C {trim8_dummy.sym} 2200 1600 0 0 {name=XD8_5}
C {devices/lab_pin.sym} 2300 1600 0 1 {name=l240 lab=VSS}
C {trim8_dummy.sym} 400 1800 0 0 {name=XD9_0}
C {devices/lab_pin.sym} 500 1800 0 1 {name=l241 lab=VSS}
C {trim8_unit.sym} 760 1800 0 0 {name=XC31}
C {devices/lab_pin.sym} 660 1800 0 0 {name=l242 lab=VB}
C {devices/lab_pin.sym} 660 1820 0 0 {name=l243 lab=VCAS}
C {devices/lab_pin.sym} 660 1840 0 0 {name=l244 lab=C31}
C {devices/lab_pin.sym} 660 1860 0 0 {name=l245 lab=CB31}
C {devices/lab_pin.sym} 860 1800 0 1 {name=l246 lab=OUT}
C {devices/lab_pin.sym} 860 1820 0 1 {name=l247 lab=VDD}
C {devices/lab_pin.sym} 860 1840 0 1 {name=l248 lab=VSS}
C {trim8_unit.sym} 1120 1800 0 0 {name=XC11}
C {devices/lab_pin.sym} 1020 1800 0 0 {name=l249 lab=VB}
C {devices/lab_pin.sym} 1020 1820 0 0 {name=l250 lab=VCAS}
C {devices/lab_pin.sym} 1020 1840 0 0 {name=l251 lab=C11}
C {devices/lab_pin.sym} 1020 1860 0 0 {name=l252 lab=CB11}
C {devices/lab_pin.sym} 1220 1800 0 1 {name=l253 lab=OUT}
C {devices/lab_pin.sym} 1220 1820 0 1 {name=l254 lab=VDD}
C {devices/lab_pin.sym} 1220 1840 0 1 {name=l255 lab=VSS}
C {trim8_unit.sym} 1480 1800 0 0 {name=XC4}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l256 lab=VB}
C {devices/lab_pin.sym} 1380 1820 0 0 {name=l257 lab=VCAS}
C {devices/lab_pin.sym} 1380 1840 0 0 {name=l258 lab=C4}
C {devices/lab_pin.sym} 1380 1860 0 0 {name=l259 lab=CB4}
C {devices/lab_pin.sym} 1580 1800 0 1 {name=l260 lab=OUT}
C {devices/lab_pin.sym} 1580 1820 0 1 {name=l261 lab=VDD}
C {devices/lab_pin.sym} 1580 1840 0 1 {name=l262 lab=VSS}
C {trim8_unit.sym} 1840 1800 0 0 {name=XC6}
C {devices/lab_pin.sym} 1740 1800 0 0 {name=l263 lab=VB}
C {devices/lab_pin.sym} 1740 1820 0 0 {name=l264 lab=VCAS}
C {devices/lab_pin.sym} 1740 1840 0 0 {name=l265 lab=C6}
C {devices/lab_pin.sym} 1740 1860 0 0 {name=l266 lab=CB6}
C {devices/lab_pin.sym} 1940 1800 0 1 {name=l267 lab=OUT}
C {devices/lab_pin.sym} 1940 1820 0 1 {name=l268 lab=VDD}
C {devices/lab_pin.sym} 1940 1840 0 1 {name=l269 lab=VSS}
C {trim8_dummy.sym} 2200 1800 0 0 {name=XD9_5}
C {devices/lab_pin.sym} 2300 1800 0 1 {name=l270 lab=VSS}
C {trim8_dummy.sym} 400 2000 0 0 {name=XD10_0}
C {devices/lab_pin.sym} 500 2000 0 1 {name=l271 lab=VSS}
C {trim8_unit.sym} 760 2000 0 0 {name=XC9}
C {devices/lab_pin.sym} 660 2000 0 0 {name=l272 lab=VB}
C {devices/lab_pin.sym} 660 2020 0 0 {name=l273 lab=VCAS}
C {devices/lab_pin.sym} 660 2040 0 0 {name=l274 lab=C9}
C {devices/lab_pin.sym} 660 2060 0 0 {name=l275 lab=CB9}
C {devices/lab_pin.sym} 860 2000 0 1 {name=l276 lab=OUT}
C {devices/lab_pin.sym} 860 2020 0 1 {name=l277 lab=VDD}
C {devices/lab_pin.sym} 860 2040 0 1 {name=l278 lab=VSS}
C {trim8_unit.sym} 1120 2000 0 0 {name=XC13}
C {devices/lab_pin.sym} 1020 2000 0 0 {name=l279 lab=VB}
C {devices/lab_pin.sym} 1020 2020 0 0 {name=l280 lab=VCAS}
C {devices/lab_pin.sym} 1020 2040 0 0 {name=l281 lab=C13}
C {devices/lab_pin.sym} 1020 2060 0 0 {name=l282 lab=CB13}
C {devices/lab_pin.sym} 1220 2000 0 1 {name=l283 lab=OUT}
C {devices/lab_pin.sym} 1220 2020 0 1 {name=l284 lab=VDD}
C {devices/lab_pin.sym} 1220 2040 0 1 {name=l285 lab=VSS}
C {trim8_unit.sym} 1480 2000 0 0 {name=XC2}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l286 lab=VB}
C {devices/lab_pin.sym} 1380 2020 0 0 {name=l287 lab=VCAS}
C {devices/lab_pin.sym} 1380 2040 0 0 {name=l288 lab=C2}
C {devices/lab_pin.sym} 1380 2060 0 0 {name=l289 lab=CB2}
C {devices/lab_pin.sym} 1580 2000 0 1 {name=l290 lab=OUT}
C {devices/lab_pin.sym} 1580 2020 0 1 {name=l291 lab=VDD}
C {devices/lab_pin.sym} 1580 2040 0 1 {name=l292 lab=VSS}
C {trim8_dummy.sym} 1840 2000 0 0 {name=XD10_4}
C {devices/lab_pin.sym} 1940 2000 0 1 {name=l293 lab=VSS}
C {trim8_dummy.sym} 2200 2000 0 0 {name=XD10_5}
C {devices/lab_pin.sym} 2300 2000 0 1 {name=l294 lab=VSS}
C {trim8_dummy.sym} 400 2200 0 0 {name=XD11_0}
C {devices/lab_pin.sym} 500 2200 0 1 {name=l295 lab=VSS}
C {trim8_dummy.sym} 760 2200 0 0 {name=XD11_1}
C {devices/lab_pin.sym} 860 2200 0 1 {name=l296 lab=VSS}
C {trim8_dummy.sym} 1120 2200 0 0 {name=XD11_2}
C {devices/lab_pin.sym} 1220 2200 0 1 {name=l297 lab=VSS}
C {trim8_dummy.sym} 1480 2200 0 0 {name=XD11_3}
C {devices/lab_pin.sym} 1580 2200 0 1 {name=l298 lab=VSS}
C {trim8_dummy.sym} 1840 2200 0 0 {name=XD11_4}
C {devices/lab_pin.sym} 1940 2200 0 1 {name=l299 lab=VSS}
C {trim8_dummy.sym} 2200 2200 0 0 {name=XD11_5}
C {devices/lab_pin.sym} 2300 2200 0 1 {name=l300 lab=VSS}
