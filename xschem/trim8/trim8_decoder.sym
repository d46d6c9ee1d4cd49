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
B 5 -102.5 -2.5 -97.5 2.5 {name=D0 dir=in}
T {D0} -75 -6 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=D1 dir=in}
T {D1} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=D2 dir=in}
T {D2} -75 34 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=D3 dir=in}
T {D3} -75 54 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=D4 dir=in}
T {D4} -75 74 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=D5 dir=in}
T {D5} -75 94 0 0 0.15 0.15 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=D6 dir=in}
T {D6} -75 114 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=D7 dir=in}
T {D7} -75 134 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=F1 dir=out}
T {F1} 75 -6 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=F1B dir=out}
T {F1B} 75 14 0 1 0.15 0.15 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=F2 dir=out}
T {F2} 75 34 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=F2B dir=out}
T {F2B} 75 54 0 1 0.15 0.15 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=F4 dir=out}
T {F4} 75 74 0 1 0.15 0.15 {}
L 7 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=F4B dir=out}
T {F4B} 75 94 0 1 0.15 0.15 {}
L 7 80 120 100 120 {}
B 5 97.5 117.5 102.5 122.5 {name=C1 dir=out}
T {C1} 75 114 0 1 0.15 0.15 {}
L 7 80 140 100 140 {}
B 5 97.5 137.5 102.5 142.5 {name=CB1 dir=out}
T {CB1} 75 134 0 1 0.15 0.15 {}
L 7 80 160 100 160 {}
B 5 97.5 157.5 102.5 162.5 {name=C2 dir=out}
T {C2} 75 154 0 1 0.15 0.15 {}
L 7 80 180 100 180 {}
B 5 97.5 177.5 102.5 182.5 {name=CB2 dir=out}
T {CB2} 75 174 0 1 0.15 0.15 {}
L 7 80 200 100 200 {}
B 5 97.5 197.5 102.5 202.5 {name=C3 dir=out}
T {C3} 75 194 0 1 0.15 0.15 {}
L 7 80 220 100 220 {}
B 5 97.5 217.5 102.5 222.5 {name=CB3 dir=out}
T {CB3} 75 214 0 1 0.15 0.15 {}
L 7 80 240 100 240 {}
B 5 97.5 237.5 102.5 242.5 {name=C4 dir=out}
T {C4} 75 234 0 1 0.15 0.15 {}
L 7 80 260 100 260 {}
B 5 97.5 257.5 102.5 262.5 {name=CB4 dir=out}
T {CB4} 75 254 0 1 0.15 0.15 {}
L 7 80 280 100 280 {}
B 5 97.5 277.5 102.5 282.5 {name=C5 dir=out}
T {C5} 75 274 0 1 0.15 0.15 {}
L 7 80 300 100 300 {}
B 5 97.5 297.5 102.5 302.5 {name=CB5 dir=out}
T {CB5} 75 294 0 1 0.15 0.15 {}
L 7 80 320 100 320 {}
B 5 97.5 317.5 102.5 322.5 {name=C6 dir=out}
T {C6} 75 314 0 1 0.15 0.15 {}
L 7 80 340 100 340 {}
B 5 97.5 337.5 102.5 342.5 {name=CB6 dir=out}
T {CB6} 75 334 0 1 0.15 0.15 {}
L 7 80 360 100 360 {}
B 5 97.5 357.5 102.5 362.5 {name=C7 dir=out}
T {C7} 75 354 0 1 0.15 0.15 {}
L 7 80 380 100 380 {}
B 5 97.5 377.5 102.5 382.5 {name=CB7 dir=out}
T {CB7} 75 374 0 1 0.15 0.15 {}
L 7 80 400 100 400 {}
B 5 97.5 397.5 102.5 402.5 {name=C8 dir=out}
T {C8} 75 394 0 1 0.15 0.15 {}
L 7 80 420 100 420 {}
B 5 97.5 417.5 102.5 422.5 {name=CB8 dir=out}
T {CB8} 75 414 0 1 0.15 0.15 {}
L 7 80 440 100 440 {}
B 5 97.5 437.5 102.5 442.5 {name=C9 dir=out}
T {C9} 75 434 0 1 0.15 0.15 {}
L 7 80 460 100 460 {}
B 5 97.5 457.5 102.5 462.5 {name=CB9 dir=out}
T {CB9} 75 454 0 1 0.15 0.15 {}
L 7 80 480 100 480 {}
B 5 97.5 477.5 102.5 482.5 {name=C10 dir=out}
T {C10} 75 474 0 1 0.15 0.15 {}
L 7 80 500 100 500 {}
B 5 97.5 497.5 102.5 502.5 {name=CB10 dir=out}
T {CB10} 75 494 0 1 0.15 0.15 {}
L 7 80 520 100 520 {}
B 5 97.5 517.5 102.5 522.5 {name=C11 dir=out}
T {C11} 75 514 0 1 0.15 0.15 {}
L 7 80 540 100 540 {}
B 5 97.5 537.5 102.5 542.5 {name=CB11 dir=out}
T {CB11} 75 534 0 1 0.15 0.15 {}
L 7 80 560 100 560 {}
B 5 97.5 557.5 102.5 562.5 {name=C12 dir=out}
T {C12} 75 554 0 1 0.15 0.15 {}
L 7 80 580 100 580 {}
B 5 97.5 577.5 102.5 582.5 {name=CB12 dir=out}
T {CB12} 75 574 0 1 0.15 0.15 {}
L 7 80 600 100 600 {}
B 5 97.5 597.5 102.5 602.5 {name=C13 dir=out}
T {C13} 75 594 0 1 0.15 0.15 {}
L 7 80 620 100 620 {}
B 5 97.5 617.5 102.5 622.5 {name=CB13 dir=out}
T {CB13} 75 614 0 1 0.15 0.15 {}
L 7 80 640 100 640 {}
B 5 97.5 637.5 102.5 642.5 {name=C14 dir=out}
T {C14} 75 634 0 1 0.15 0.15 {}
L 7 80 660 100 660 {}
B 5 97.5 657.5 102.5 662.5 {name=CB14 dir=out}
T {CB14} 75 654 0 1 0.15 0.15 {}
L 7 80 680 100 680 {}
B 5 97.5 677.5 102.5 682.5 {name=C15 dir=out}
T {C15} 75 674 0 1 0.15 0.15 {}
L 7 80 700 100 700 {}
B 5 97.5 697.5 102.5 702.5 {name=CB15 dir=out}
T {CB15} 75 694 0 1 0.15 0.15 {}
L 7 80 720 100 720 {}
B 5 97.5 717.5 102.5 722.5 {name=C16 dir=out}
T {C16} 75 714 0 1 0.15 0.15 {}
L 7 80 740 100 740 {}
B 5 97.5 737.5 102.5 742.5 {name=CB16 dir=out}
T {CB16} 75 734 0 1 0.15 0.15 {}
L 7 80 760 100 760 {}
B 5 97.5 757.5 102.5 762.5 {name=C17 dir=out}
T {C17} 75 754 0 1 0.15 0.15 {}
L 7 80 780 100 780 {}
B 5 97.5 777.5 102.5 782.5 {name=CB17 dir=out}
T {CB17} 75 774 0 1 0.15 0.15 {}
L 7 80 800 100 800 {}
B 5 97.5 797.5 102.5 802.5 {name=C18 dir=out}
T {C18} 75 794 0 1 0.15 0.15 {}
L 7 80 820 100 820 {}
B 5 97.5 817.5 102.5 822.5 {name=CB18 dir=out}
T {CB18} 75 814 0 1 0.15 0.15 {}
L 7 80 840 100 840 {}
B 5 97.5 837.5 102.5 842.5 {name=C19 dir=out}
T {C19} 75 834 0 1 0.15 0.15 {}
L 7 80 860 100 860 {}
B 5 97.5 857.5 102.5 862.5 {name=CB19 dir=out}
T {CB19} 75 854 0 1 0.15 0.15 {}
L 7 80 880 100 880 {}
B 5 97.5 877.5 102.5 882.5 {name=C20 dir=out}
T {C20} 75 874 0 1 0.15 0.15 {}
L 7 80 900 100 900 {}
B 5 97.5 897.5 102.5 902.5 {name=CB20 dir=out}
T {CB20} 75 894 0 1 0.15 0.15 {}
L 7 80 920 100 920 {}
B 5 97.5 917.5 102.5 922.5 {name=C21 dir=out}
T {C21} 75 914 0 1 0.15 0.15 {}
L 7 80 940 100 940 {}
B 5 97.5 937.5 102.5 942.5 {name=CB21 dir=out}
T {CB21} 75 934 0 1 0.15 0.15 {}
L 7 80 960 100 960 {}
B 5 97.5 957.5 102.5 962.5 {name=C22 dir=out}
T {C22} 75 954 0 1 0.15 0.15 {}
L 7 80 980 100 980 {}
B 5 97.5 977.5 102.5 982.5 {name=CB22 dir=out}
T {CB22} 75 974 0 1 0.15 0.15 {}
L 7 80 1000 100 1000 {}
B 5 97.5 997.5 102.5 1002.5 {name=C23 dir=out}
T {C23} 75 994 0 1 0.15 0.15 {}
L 7 80 1020 100 1020 {}
B 5 97.5 1017.5 102.5 1022.5 {name=CB23 dir=out}
T {CB23} 75 1014 0 1 0.15 0.15 {}
L 7 80 1040 100 1040 {}
B 5 97.5 1037.5 102.5 1042.5 {name=C24 dir=out}
T {C24} 75 1034 0 1 0.15 0.15 {}
L 7 80 1060 100 1060 {}
B 5 97.5 1057.5 102.5 1062.5 {name=CB24 dir=out}
T {CB24} 75 1054 0 1 0.15 0.15 {}
L 7 80 1080 100 1080 {}
B 5 97.5 1077.5 102.5 1082.5 {name=C25 dir=out}
T {C25} 75 1074 0 1 0.15 0.15 {}
L 7 80 1100 100 1100 {}
B 5 97.5 1097.5 102.5 1102.5 {name=CB25 dir=out}
T {CB25} 75 1094 0 1 0.15 0.15 {}
L 7 80 1120 100 1120 {}
B 5 97.5 1117.5 102.5 1122.5 {name=C26 dir=out}
T {C26} 75 1114 0 1 0.15 0.15 {}
L 7 80 1140 100 1140 {}
B 5 97.5 1137.5 102.5 1142.5 {name=CB26 dir=out}
T {CB26} 75 1134 0 1 0.15 0.15 {}
L 7 80 1160 100 1160 {}
B 5 97.5 1157.5 102.5 1162.5 {name=C27 dir=out}
T {C27} 75 1154 0 1 0.15 0.15 {}
L 7 80 1180 100 1180 {}
B 5 97.5 1177.5 102.5 1182.5 {name=CB27 dir=out}
T {CB27} 75 1174 0 1 0.15 0.15 {}
L 7 80 1200 100 1200 {}
B 5 97.5 1197.5 102.5 1202.5 {name=C28 dir=out}
T {C28} 75 1194 0 1 0.15 0.15 {}
L 7 80 1220 100 1220 {}
B 5 97.5 1217.5 102.5 1222.5 {name=CB28 dir=out}
T {CB28} 75 1214 0 1 0.15 0.15 {}
L 7 80 1240 100 1240 {}
B 5 97.5 1237.5 102.5 1242.5 {name=C29 dir=out}
T {C29} 75 1234 0 1 0.15 0.15 {}
L 7 80 1260 100 1260 {}
B 5 97.5 1257.5 102.5 1262.5 {name=CB29 dir=out}
T {CB29} 75 1254 0 1 0.15 0.15 {}
L 7 80 1280 100 1280 {}
B 5 97.5 1277.5 102.5 1282.5 {name=C30 dir=out}
T {C30} 75 1274 0 1 0.15 0.15 {}
L 7 80 1300 100 1300 {}
B 5 97.5 1297.5 102.5 1302.5 {name=CB30 dir=out}
T {CB30} 75 1294 0 1 0.15 0.15 {}
L 7 80 1320 100 1320 {}
B 5 97.5 1317.5 102.5 1322.5 {name=C31 dir=out}
T {C31} 75 1314 0 1 0.15 0.15 {}
L 7 80 1340 100 1340 {}
B 5 97.5 1337.5 102.5 1342.5 {name=CB31 dir=out}
T {CB31} 75 1334 0 1 0.15 0.15 {}
L 7 80 1360 100 1360 {}
B 5 97.5 1357.5 102.5 1362.5 {name=VDD dir=inout}
T {VDD} 75 1354 0 1 0.15 0.15 {}
L 7 80 1380 100 1380 {}
B 5 97.5 1377.5 102.5 1382.5 {name=VSS dir=inout}
T {VSS} 75 1374 0 1 0.15 0.15 {}
