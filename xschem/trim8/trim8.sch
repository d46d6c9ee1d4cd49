v {xschem version=3.4.7 file_version=1.2 written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 -400 0 0 {name=p1 lab=D0}
C {devices/ipin.sym} 40 -370 0 0 {name=p2 lab=D1}
C {devices/ipin.sym} 40 -340 0 0 {name=p3 lab=D2}
C {devices/ipin.sym} 40 -310 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} 40 -280 0 0 {name=p5 lab=D4}
C {devices/ipin.sym} 40 -250 0 0 {name=p6 lab=D5}
C {devices/ipin.sym} 40 -220 0 0 {name=p7 lab=D6}
C {devices/ipin.sym} 40 -190 0 0 {name=p8 lab=D7}
C {devices/opin.sym} 40 -160 0 0 {name=p9 lab=OUT}
C {devices/iopin.sym} 40 -130 0 0 {name=p10 lab=VDD}
C {devices/iopin.sym} 40 -100 0 0 {name=p11 lab=VSS}
C {trim8_decoder.sym} 400 0 0 0 {name=xdec}
C {devices/lab_pin.sym} 300 0 0 0 {name=l1 lab=D0}
C {devices/lab_pin.sym} 300 20 0 0 {name=l2 lab=D1}
C {devices/lab_pin.sym} 300 40 0 0 {name=l3 lab=D2}
C {devices/lab_pin.sym} 300 60 0 0 {name=l4 lab=D3}
C {devices/lab_pin.sym} 300 80 0 0 {name=l5 lab=D4}
C {devices/lab_pin.sym} 300 100 0 0 {name=l6 lab=D5}
C {devices/lab_pin.sym} 300 120 0 0 {name=l7 lab=D6}
C {devices/lab_pin.sym} 300 140 0 0 {name=l8 lab=D7}
C {devices/lab_pin.sym} 500 0 0 1 {name=l9 lab=F1}
C {devices/lab_pin.sym} 500 20 0 1 {name=l10 lab=F1B}
C {devices/lab_pin.sym} 500 40 0 1 {name=l11 lab=F2}
C {devices/lab_pin.sym} 500 60 0 1 {name=l12 lab=F2B}
C {devices/lab_pin.sym} 500 80 0 1 {name=l13 lab=F4}
C {devices/lab_pin.sym} 500 100 0 1 {name=l14 lab=F4B}
C {devices/lab_pin.sym} 500 120 0 1 {name=l15 lab=C1}
C {devices/lab_pin.sym} 500 140 0 1 {name=l16 lab=CB1}
C {devices/lab_pin.sym} 500 160 0 1 {name=l17 lab=C2}
C {devices/lab_pin.sym} 500 180 0 1 {name=l18 lab=CB2}
C {devices/lab_pin.sym} 500 200 0 1 {name=l19 lab=C3}
C {devices/lab_pin.sym} 500 220 0 1 {name=l20 lab=CB3}
C {devices/lab_pin.sym} 500 240 0 1 {name=l21 lab=C4}
C {devices/lab_pin.sym} 500 260 0 1 {name=l22 lab=CB4}
C {devices/lab_pin.sym} 500 280 0 1 {name=l23 lab=C5}
C {devices/lab_pin.sym} 500 300 0 1 {name=l24 lab=CB5}
C {devices/lab_pin.sym} 500 320 0 1 {name=l25 lab=C6}
C {devices/lab_pin.sym} 500 340 0 1 {name=l26 lab=CB6}
C {devices/lab_pin.sym} 500 360 0 1 {name=l27 lab=C7}
C {devices/lab_pin.sym} 500 380 0 1 {name=l28 lab=CB7}
C {devices/lab_pin.sym} 500 400 0 1 {name=l29 lab=C8}
C {devices/lab_pin.sym} 500 420 0 1 {name=l30 lab=CB8}
C {devices/lab_pin.sym} 500 440 0 1 {name=l31 lab=C9}
C {devices/lab_pin.sym} 500 460 0 1 {name=l32 lab=CB9}
C {devices/lab_pin.sym} 500 480 0 1 {name=l33 lab=C10}
C {devices/lab_pin.sym} 500 500 0 1 {name=l34 lab=CB10}
C {devices/lab_pin.sym} 500 520 0 1 {name=l35 lab=C11}
C {devices/lab_pin.sym} 500 540 0 1 {name=l36 lab=CB11}
C {devices/lab_pin.sym} 500 560 0 1 {name=l37 lab=C12}
C {devices/lab_pin.sym} 500 580 0 1 {name=l38 lab=CB12}
C {devices/lab_pin.sym} 500 600 0 1 {name=l39 lab=C13}
C {devices/lab_pin.sym} 500 620 0 1 {name=l40 lab=CB13}
C {devices/lab_pin.sym} 500 640 0 1 {name=l41 lab=C14}
C {devices/lab_pin.sym} 500 660 0 1 {name=l42 lab=CB14}
C {devices/lab_pin.sym} 500 680 0 1 {name=l43 lab=C15}
C {devices/lab_pin.sym} 500 700 0 1 {name=l44 lab=CB15}
C {devices/lab_pin.sym} 500 720 0 1 {name=l45 lab=C16}
C {devices/lab_pin.sym} 500 740 0 1 {name=l46 lab=CB16}
C {devices/lab_pin.sym} 500 760 0 1 {name=l47 lab=C17}
C {devices/lab_pin.sym} 500 780 0 1 {name=l48 lab=CB17}
C {devices/lab_pin.sym} 500 800 0 1 {name=l49 lab=C18}
C {devices/lab_pin.sym} 500 820 0 1 {name=l50 lab=CB18}
C {devices/lab_pin.sym} 500 840 0 1 {name=l51 lab=C19}
C {devices/lab_pin.sym} 500 860 0 1 {name=l52 lab=CB19}
C {devices/lab_pin.sym} 500 880 0 1 {name=l53 lab=C20}
C {devices/lab_pin.sym} 500 900 0 1 {name=l54 lab=CB20}
C {devices/lab_pin.sym} 500 920 0 1 {name=l55 lab=C21}
C {devices/lab_pin.sym} 500 940 0 1 {name=l56 lab=CB21}
C {devices/lab_pin.sym} 500 960 0 1 {name=l57 lab=C22}
C {devices/lab_pin.sym} 500 980 0 1 {name=l58 lab=CB22}
C {devices/lab_pin.sym} 500 1000 0 1 {name=l59 lab=C23}
C {devices/lab_pin.sym} 500 1020 0 1 {name=l60 lab=CB23}
C {devices/lab_pin.sym} 500 1040 0 1 {name=l61 lab=C24}
C {devices/lab_pin.sym} 500 1060 0 1 {name=l62 lab=CB24}
C {devices/lab_pin.sym} 500 1080 0 1 {name=l63 lab=C25}
C {devices/lab_pin.sym} 500 1100 0 1 {name=l64 lab=CB25}
C {devices/lab_pin.sym} 500 1120 0 1 {name=l65 lab=C26}
C {devices/lab_pin.sym} 500 1140 0 1 {name=l66 lab=CB26}
C {devices/lab_pin.sym} 500 1160 0 1 {name=l67 lab=C27}
C {devices/lab_pin.sym} 500 1180 0 1 {name=l68 lab=CB27}
C {devices/lab_pin.sym} 500 1200 0 1 {name=l69 lab=C28}
C {devices/lab_pin.sym} 500 1220 0 1 {name=l70 lab=CB28}
C {devices/lab_pin.sym} 500 1240 0 1 {name=l71 lab=C29}
C {devices/lab_pin.sym} 500 1260 0 1 {name=l72 lab=CB29}
C {devices/lab_pin.sym} 500 1280 0 1 {name=l73 lab=C30}
C {devices/lab_pin.sym} 500 1300 0 1 {name=l74 lab=CB30}
C {devices/lab_pin.sym} 500 1320 0 1 {name=l75 lab=C31}
C {devices/lab_pin.sym} 500 1340 0 1 {name=l76 lab=CB31}
C {devices/lab_pin.sym} 500 1360 0 1 {name=l77 lab=VDD}
C {devices/lab_pin.sym} 500 1380 0 1 {name=l78 lab=VSS}
C {trim8_array.sym} 900 0 0 0 {name=xarr}
C {devices/lab_pin.sym} 800 0 0 0 {name=l79 lab=VB}
C {devices/lab_pin.sym} 800 20 0 0 {name=l80 lab=VCAS}
C {devices/lab_pin.sym} 800 40 0 0 {name=l81 lab=F1}
C {devices/lab_pin.sym} 800 60 0 0 {name=l82 lab=F1B}
C {devices/lab_pin.sym} 800 80 0 0 {name=l83 lab=F2}
C {devices/lab_pin.sym} 800 100 0 0 {name=l84 lab=F2B}
C {devices/lab_pin.sym} 800 120 0 0 {name=l85 lab=F4}
C {devices/lab_pin.sym} 800 140 0 0 {name=l86 lab=F4B}
C {devices/lab_pin.sym} 800 160 0 0 {name=l87 lab=C1}
C {devices/lab_pin.sym} 800 180 0 0 {name=l88 lab=CB1}
C {devices/lab_pin.sym} 800 200 0 0 {name=l89 lab=C2}
C {devices/lab_pin.sym} 800 220 0 0 {name=l90 lab=CB2}
C {devices/lab_pin.sym} 800 240 0 0 {name=l91 lab=C3}
C {devices/lab_pin.sym} 800 260 0 0 {name=l92 lab=CB3}
C {devices/lab_pin.sym} 800 280 0 0 {name=l93 lab=C4}
C {devices/lab_pin.sym} 800 300 0 0 {name=l94 lab=CB4}
C {devices/lab_pin.sym} 800 320 0 0 {name=l95 lab=C5}
C {devices/lab_pin.sym} 800 340 0 0 {name=l96 lab=CB5}
C {devices/lab_pin.sym} 800 360 0 0 {name=l97 lab=C6}
C {devices/lab_pin.sym} 800 380 0 0 {name=l98 lab=CB6}
C {devices/lab_pin.sym} 800 400 0 0 {name=l99 lab=C7}
C {devices/lab_pin.sym} 800 420 0 0 {name=l100 lab=CB7}
C {devices/lab_pin.sym} 800 440 0 0 {name=l101 lab=C8}
C {devices/lab_pin.sym} 800 460 0 0 {name=l102 lab=CB8}
C {devices/lab_pin.sym} 800 480 0 0 {name=l103 lab=C9}
C {devices/lab_pin.sym} 800 500 0 0 {name=l104 lab=CB9}
C {devices/lab_pin.sym} 800 520 0 0 {name=l105 lab=C10}
C {devices/lab_pin.sym} 800 540 0 0 {name=l106 lab=CB10}
C {devices/lab_pin.sym} 800 560 0 0 {name=l107 lab=C11}
C {devices/lab_pin.sym} 800 580 0 0 {name=l108 lab=CB11}
C {devices/lab_pin.sym} 800 600 0 0 {name=l109 lab=C12}
C {devices/lab_pin.sym} 800 620 0 0 {name=l110 lab=CB12}
C {devices/lab_pin.sym} 800 640 0 0 {name=l111 lab=C13}
C {devices/lab_pin.sym} 800 660 0 0 {name=l112 lab=CB13}
C {devices/lab_pin.sym} 800 680 0 0 {name=l113 lab=C14}
C {devices/lab_pin.sym} 800 700 0 0 {name=l114 lab=CB14}
C {devices/lab_pin.sym} 800 720 0 0 {name=l115 lab=C15}
C {devices/lab_pin.sym} 800 740 0 0 {name=l116 lab=CB15}
C {devices/lab_pin.sym} 800 760 0 0 {name=l117 lab=C16}
C {devices/lab_pin.sym} 800 780 0 0 {name=l118 lab=CB16}
C {devices/lab_pin.sym} 800 800 0 0 {name=l119 lab=C17}
C {devices/lab_pin.sym} 800 820 0 0 {name=l120 lab=CB17}
C {devices/lab_pin.sym} 800 840 0 0 {name=l121 lab=C18}
C {devices/lab_pin.sym} 800 860 0 0 {name=l122 lab=CB18}
C {devices/lab_pin.sym} 800 880 0 0 {name=l123 lab=C19}
C {devices/lab_pin.sym} 800 900 0 0 {name=l124 lab=CB19}
C {devices/lab_pin.sym} 800 920 0 0 {name=l125 lab=C20}
C {devices/lab_pin.sym} 800 940 0 0 {name=l126 lab=CB20}
C {devices/lab_pin.sym} 800 960 0 0 {name=l127 lab=C21}
C {devices/lab_pin.sym} 800 980 0 0 {name=l128 lab=CB21}
C {devices/lab_pin.sym} 800 1000 0 0 {name=l129 lab=C22}
C {devices/lab_pin.sym} 800 1020 0 0 {name=l130 lab=CB22}
C {devices/lab_pin.sym} 800 1040 0 0 {name=l131 lab=C23}
C {devices/lab_pin.sym} 800 1060 0 0 {name=l132 lab=CB23}
C {devices/lab_pin.sym} 800 1080 0 0 {name=l133 lab=C24}
C {devices/lab_pin.sym} 800 1100 0 0 {name=l134 lab=CB24}
C {devices/lab_pin.sym} 800 1120 0 0 {name=l135 lab=C25}
C {devices/lab_pin.sym} 800 1140 0 0 {name=l136 lab=CB25}
C {devices/lab_pin.sym} 800 1160 0 0 {name=l137 lab=C26}
C {devices/lab_pin.sym} 800 1180 0 0 {name=l138 lab=CB26}
C {devices/lab_pin.sym} 800 1200 0 0 {name=l139 lab=C27}
C {devices/lab_pin.sym} 800 1220 0 0 {name=l140 lab=CB27}
C {devices/lab_pin.sym} 800 1240 0 0 {name=l141 lab=C28}
C {devices/lab_pin.sym} 800 1260 0 0 {name=l142 lab=CB28}
C {devices/lab_pin.sym} 800 1280 0 0 {name=l143 lab=C29}
C {devices/lab_pin.sym} 800 1300 0 0 {name=l144 lab=CB29}
C {devices/lab_pin.sym} 800 1320 0 0 {name=l145 lab=C30}
C {devices/lab_pin.sym} 800 1340 0 0 {name=l146 lab=CB30}
C {devices/lab_pin.sym} 800 1360 0 0 {name=l147 lab=C31}
C {devices/lab_pin.sym} 800 1380 0 0 {name=l148 lab=CB31}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l149 lab=FINE}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l150 lab=OUT}
C {devices/lab_pin.sym} 1000 40 0 1 {name=l151 lab=VDD}
C {devices/lab_pin.sym} 1000 60 0 1 {name=l152 lab=VSS}
C {trim8_ladder.sym} 1400 0 0 0 {name=xlad}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l153 lab=VDD}
C {devices/lab_pin.sym} 1500 20 0 1 {name=l154 lab=FINE}
C {devices/lab_pin.sym} 1500 40 0 1 {name=l155 lab=OUT}
C {devices/lab_pin.sym} 1500 60 0 1 {name=l156 lab=VSS}
C {trim8_bias.sym} 1900 0 0 0 {name=xbias}
C {devices/lab_pin.sym} 2000 0 0 1 {name=l157 lab=VB}
C {devices/lab_pin.sym} 2000 20 0 1 {name=l158 lab=VCAS}
C {devices/lab_pin.sym} 2000 40 0 1 {name=l159 lab=VDD}
C {devices/lab_pin.sym} 2000 60 0 1 {name=l160 lab=VSS}
