v {xschem version=3.4.7 file_version=1.2 written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -20 80 -20 {}
L 4 -80 1400 80 1400 {}
L 4 -80 -20 -80 1400 {}
L 4 80 -20 80 1400 {}
T {@symname} -80 -50 0 0 0.3 0.3 {}
T {@name} -80 1410 0 0 0.2 0.2 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=VB dir=in}
T {VB} -75 -6 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=VCAS dir=in}
T {VCAS} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=F1 dir=in}
T {F1} -75 34 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=F1B dir=in}
T {F1B} -75 54 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=F2 dir=in}
T {F2} -75 74 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=F2B dir=in}
T {F2B} -75 94 0 0 0.15 0.15 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=F4 dir=in}
T {F4} -75 114 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=F4B dir=in}
T {F4B} -75 134 0 0 0.15 0.15 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=C1 dir=in}
T {C1} -75 154 0 0 0.15 0.15 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=CB1 dir=in}
T {CB1} -75 174 0 0 0.15 0.15 {}
L 7 -100 200 -80 200 {}
B 5 -102.5 197.5 -97.5 202.5 {name=C2 dir=in}
T {C2} -75 194 0 0 0.15 0.15 {}
L 7 -100 220 -80 220 {}
B 5 -102.5 217.5 -97.5 222.5 {name=CB2 dir=in}
T {CB2} -75 214 0 0 0.15 0.15 {}
L 7 -100 240 -80 240 {}
B 5 -102.5 237.5 -97.5 242.5 {name=C3 dir=in}
T {C3} -75 234 0 0 0.15 0.15 {}
L 7 -100 260 -80 260 {}
B 5 -102.5 257.5 -97.5 262.5 {name=CB3 dir=in}
T {CB3} -75 254 0 0 0.15 0.15 {}
L 7 -100 280 -80 280 {}
B 5 -102.5 277.5 -97.5 282.5 {name=C4 dir=in}
T {C4} -75 274 0 0 0.15 0.15 {}
L 7 -100 300 -80 300 {}
B 5 -102.5 297.5 -97.5 302.5 {name=CB4 dir=in}
T {CB4} -75 294 0 0 0.15 0.15 {}
L 7 -100 320 -80 320 {}
B 5 -102.5 317.5 -97.5 322.5 {name=C5 dir=in}
T {C5} -75 314 0 0 0.15 0.15 {}
L 7 -100 340 -80 340 {}
B 5 -102.5 337.5 -97.5 342.5 {name=CB5 dir=in}
T {CB5} -75 334 0 0 0.15 0.15 {}
L 7 -100 360 -80 360 {}
B 5 -102.5 357.5 -97.5 362.5 {name=C6 dir=in}
T {C6} -75 354 0 0 0.15 0.15 {}
L 7 -100 380 -80 380 {}
B 5 -102.5 377.5 -97.5 382.5 {name=CB6 dir=in}
T {CB6} -75 374 0 0 0.15 0.15 {}
L 7 -100 400 -80 400 {}
B 5 -102.5 397.5 -97.5 402.5 {name=C7 dir=in}
T {C7} -75 394 0 0 0.15 0.15 {}
L 7 -100 420 -80 420 {}
B 5 -102.5 417.5 -97.5 422.5 {name=CB7 dir=in}
T {CB7} -75 414 0 0 0.15 0.15 {}
L 7 -100 440 -80 440 {}
B 5 -102.5 437.5 -97.5 442.5 {name=C8 dir=in}
T {C8} -75 434 0 0 0.15 0.15 {}
L 7 -100 460 -80 460 {}
B 5 -102.5 457.5 -97.5 462.5 {name=CB8 dir=in}
T {CB8} -75 454 0 0 0.15 0.15 {}
L 7 -100 480 -80 480 {}
B 5 -102.5 477.5 -97.5 482.5 {name=C9 dir=in}
T {C9} -75 474 0 0 0.15 0.15 {}
L 7 -100 500 -80 500 {}
B 5 -102.5 497.5 -97.5 502.5 {name=CB9 dir=in}
T {CB9} -75 494 0 0 0.15 0.15 {}
L 7 -100 520 -80 520 {}
B 5 -102.5 517.5 -97.5 522.5 {name=C10 dir=in}
T {C10} -75 514 0 0 0.15 0.15 {}
L 7 -100 540 -80 540 {}
B 5 -102.5 537.5 -97.5 542.5 {name=CB10 dir=in}
T {CB10} -75 534 0 0 0.15 0.15 {}
L 7 -100 560 -80 560 {}
B 5 -102.5 557.5 -97.5 562.5 {name=C11 dir=in}
T {C11} -75 554 0 0 0.15 0.15 {}
L 7 -100 580 -80 580 {}
B 5 -102.5 577.5 -97.5 582.5 {name=CB11 dir=in}
T {CB11} -75 574 0 0 0.15 0.15 {}
L 7 -100 600 -80 600 {}
B 5 -102.5 597.5 -97.5 602.5 {name=C12 dir=in}
T {C12} -75 594 0 0 0.15 0.15 {}
L 7 -100 620 -80 620 {}
B 5 -102.5 617.5 -97.5 622.5 {name=CB12 dir=in}
T {CB12} -75 614 0 0 0.15 0.15 {}
L 7 -100 640 -80 640 {}
B 5 -102.5 637.5 -97.5 642.5 {name=C13 dir=in}
T {C13} -75 634 0 0 0.15 0.15 {}
L 7 -100 660 -80 660 {}
B 5 -102.5 657.5 -97.5 662.5 {name=CB13 dir=in}
T {CB13} -75 654 0 0 0.15 0.15 {}
L 7 -100 680 -80 680 {}
B 5 -102.5 677.5 -97.5 682.5 {name=C14 dir=in}
T {C14} -75 674 0 0 0.15 0.15 {}
L 7 -100 700 -80 700 {}
B 5 -102.5 697.5 -97.5 702.5 {name=CB14 dir=in}
T {CB14} -75 694 0 0 0.15 0.15 {}
L 7 -100 720 -80 720 {}
B 5 -102.5 717.5 -97.5 722.5 {name=C15 dir=in}
T {C15} -75 714 0 0 0.15 0.15 {}
L 7 -100 740 -80 740 {}
B 5 -102.5 737.5 -97.5 742.5 {name=CB15 dir=in}
T {CB15} -75 734 0 0 0.15 0.15 {}
L 7 -100 760 -80 760 {}
B 5 -102.5 757.5 -97.5 762.5 {name=C16 dir=in}
T {C16} -75 754 0 0 0.15 0.15 {}
L 7 -100 780 -80 780 {}
B 5 -102.5 777.5 -97.5 782.5 {name=CB16 dir=in}
T {CB16} -75 774 0 0 0.15 0.15 {}
L 7 -100 800 -80 800 {}
B 5 -102.5 797.5 -97.5 802.5 {name=C17 dir=in}
T {C17} -75 794 0 0 0.15 0.15 {}
L 7 -100 820 -80 820 {}
B 5 -102.5 817.5 -97.5 822.5 {name=CB17 dir=in}
T {CB17} -75 814 0 0 0.15 0.15 {}
L 7 -100 840 -80 840 {}
B 5 -102.5 837.5 -97.5 842.5 {name=C18 dir=in}
T {C18} -75 834 0 0 0.15 0.15 {}
L 7 -100 860 -80 860 {}
B 5 -102.5 857.5 -97.5 862.5 {name=CB18 dir=in}
T {CB18} -75 854 0 0 0.15 0.15 {}
L 7 -100 880 -80 880 {}
B 5 -102.5 877.5 -97.5 882.5 {name=C19 dir=in}
T {C19} -75 874 0 0 0.15 0.15 {}
L 7 -100 900 -80 900 {}
B 5 -102.5 897.5 -97.5 902.5 {name=CB19 dir=in}
T {CB19} -75 894 0 0 0.15 0.15 {}
L 7 -100 920 -80 920 {}
B 5 -102.5 917.5 -97.5 922.5 {name=C20 dir=in}
T {C20} -75 914 0 0 0.15 0.15 {}
L 7 -100 940 -80 940 {}
B 5 -102.5 937.5 -97.5 942.5 {name=CB20 dir=in}
T {CB20} -75 934 0 0 0.15 0.15 {}
L 7 -100 960 -80 960 {}
B 5 -102.5 957.5 -97.5 962.5 {name=C21 dir=in}
T {C21} -75 954 0 0 0.15 0.15 {}
L 7 -100 980 -80 980 {}
B 5 -102.5 977.5 -97.5 982.5 {name=CB21 dir=in}
T {CB21} -75 974 0 0 0.15 0.15 {}
L 7 -100 1000 -80 1000 {}
B 5 -102.5 997.5 -97.5 1002.5 {name=C22 dir=in}
T {C22} -75 994 0 0 0.15 0.15 {}
L 7 -100 1020 -80 1020 {}
B 5 -102.5 1017.5 -97.5 1022.5 {name=CB22 dir=in}
T {CB22} -75 1014 0 0 0.15 0.15 {}
L 7 -100 1040 -80 1040 {}
B 5 -102.5 1037.5 -97.5 1042.5 {name=C23 dir=in}
T {C23} -75 1034 0 0 0.15 0.15 {}
L 7 -100 1060 -80 1060 {}
B 5 -102.5 1057.5 -97.5 1062.5 {name=CB23 dir=in}
T {CB23} -75 1054 0 0 0.15 0.15 {}
L 7 -100 1080 -80 1080 {}
B 5 -102.5 1077.5 -97.5 1082.5 {name=C24 dir=in}
T {C24} -75 1074 0 0 0.15 0.15 {}
L 7 -100 1100 -80 1100 {}
B 5 -102.5 1097.5 -97.5 1102.5 {name=CB24 dir=in}
T {CB24} -75 1094 0 0 0.15 0.15 {}
L 7 -100 1120 -80 1120 {}
B 5 -102.5 1117.5 -97.5 1122.5 {name=C25 dir=in}
T {C25} -75 1114 0 0 0.15 0.15 {}
L 7 -100 1140 -80 1140 {}
B 5 -102.5 1137.5 -97.5 1142.5 {name=CB25 dir=in}
T {CB25} -75 1134 0 0 0.15 0.15 {}
L 7 -100 1160 -80 1160 {}
B 5 -102.5 1157.5 -97.5 1162.5 {name=C26 dir=in}
T {C26} -75 1154 0 0 0.15 0.15 {}
L 7 -100 1180 -80 1180 {}
B 5 -102.5 1177.5 -97.5 1182.5 {name=CB26 dir=in}
T {CB26} -75 1174 0 0 0.15 0.15 {}
L 7 -100 1200 -80 1200 {}
B 5 -102.5 1197.5 -97.5 1202.5 {name=C27 dir=in}
T {C27} -75 1194 0 0 0.15 0.15 {}
L 7 -100 1220 -80 1220 {}
B 5 -102.5 1217.5 -97.5 1222.5 {name=CB27 dir=in}
T {CB27} -75 1214 0 0 0.15 0.15 {}
L 7 -100 1240 -80 1240 {}
B 5 -102.5 1237.5 -97.5 1242.5 {name=C28 dir=in}
T {C28} -75 1234 0 0 0.15 0.15 {}
L 7 -100 1260 -80 1260 {}
B 5 -102.5 1257.5 -97.5 1262.5 {name=CB28 dir=in}
T {CB28} -75 1254 0 0 0.15 0.15 {}
L 7 -100 1280 -80 1280 {}
B 5 -102.5 1277.5 -97.5 1282.5 {name=C29 dir=in}
T {C29} -75 1274 0 0 0.15 0.15 {}
L 7 -100 1300 -80 1300 {}
B 5 -102.5 1297.5 -97.5 1302.5 {name=CB29 dir=in}
T {CB29} -75 1294 0 0 0.15 0.15 {}
L 7 -100 1320 -80 1320 {}
B 5 -102.5 1317.5 -97.5 1322.5 {name=C30 dir=in}
T {C30} -75 1314 0 0 0.15 0.15 {}
L 7 -100 1340 -80 1340 {}
B 5 -102.5 1337.5 -97.5 1342.5 {name=CB30 dir=in}
T {CB30} -75 1334 0 0 0.15 0.15 {}
L 7 -100 1360 -80 1360 {}
B 5 -102.5 1357.5 -97.5 1362.5 {name=C31 dir=in}
T {C31} -75 1354 0 0 0.15 0.15 {}
L 7 -100 1380 -80 1380 {}
B 5 -102.5 1377.5 -97.5 1382.5 {name=CB31 dir=in}
T {CB31} -75 1374 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=FINE dir=out}
T {FINE} 75 -6 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=OUT dir=out}
T {OUT} 75 14 0 1 0.15 0.15 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=VDD dir=inout}
T {VDD} 75 34 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=VSS dir=inout}
T {VSS} 75 54 0 1 0.15 0.15 {}
