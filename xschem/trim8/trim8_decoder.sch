v {xschem version=3.4.7 file_version=1.2 written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 40 0 0 0 {name=p1 lab=D0}
C {devices/ipin.sym} 40 30 0 0 {name=p2 lab=D1}
C {devices/ipin.sym} 40 60 0 0 {name=p3 lab=D2}
C {devices/ipin.sym} 40 90 0 0 {name=p4 lab=D3}
C {devices/ipin.sym} 40 120 0 0 {name=p5 lab=D4}
C {devices/ipin.sym} 40 150 0 0 {name=p6 lab=D5}
C {devices/ipin.sym} 40 180 0 0 {name=p7 lab=D6}
C {devices/ipin.sym} 40 210 0 0 {name=p8 lab=D7}
C {devices/opin.sym} 40 240 0 0 {name=p9 lab=F1}
C {devices/opin.sym} 40 270 0 0 {name=p10 lab=F1B}
C {devices/opin.sym} 40 300 0 0 {name=p11 lab=F2}
C {devices/opin.sym} 40 330 0 0 {name=p12 lab=F2B}
C {devices/opin.sym} 40 360 0 0 {name=p13 lab=F4}
C {devices/opin.sym} 40 390 0 0 {name=p14 lab=F4B}
C {devices/opin.sym} 40 420 0 0 {name=p15 lab=C1}
C {devices/opin.sym} 40 450 0 0 {name=p16 lab=CB1}
C {devices/opin.sym} 40 480 0 0 {name=p17 lab=C2}
C {devices/opin.sym} 40 510 0 0 {name=p18 lab=CB2}
C {devices/opin.sym} 40 540 0 0 {name=p19 lab=C3}
C {devices/opin.sym} 40 570 0 0 {name=p20 lab=CB3}
C {devices/opin.sym} 40 600 0 0 {name=p21 lab=C4}
C {devices/opin.sym} 40 630 0 0 {name=p22 lab=CB4}
C {devices/opin.sym} 40 660 0 0 {name=p23 lab=C5}
C {devices/opin.sym} 40 690 0 0 {name=p24 lab=CB5}
C {devices/opin.sym} 40 720 0 0 {name=p25 lab=C6}
C {devices/opin.sym} 40 750 0 0 {name=p26 lab=CB6}
C {devices/opin.sym} 40 780 0 0 {name=p27 lab=C7}
C {devices/opin.sym} 40 810 0 0 {name=p28 lab=CB7}
C {devices/opin.sym} 40 840 0 0 {name=p29 lab=C8}
C {devices/opin.sym} 40 870 0 0 {name=p30 lab=CB8}
C {devices/opin.sym} 40 900 0 0 {name=p31 lab=C9}
C {devices/opin.sym} 40 930 0 0 {name=p32 lab=CB9}
C {devices/opin.sym} 40 960 0 0 {name=p33 lab=C10}
C {devices/opin.sym} 40 990 0 0 {name=p34 lab=CB10}
C {devices/opin.sym} 40 1020 0 0 {name=p35 lab=C11}
C {devices/opin.sym} 40 1050 0 0 {name=p36 lab=CB11}
C {devices/opin.sym} 40 1080 0 0 {name=p37 lab=C12}
C {devices/opin.sym} 40 1110 0 0 {name=p38 lab=CB12}
C {devices/opin.sym} 40 1140 0 0 {name=p39 lab=C13}
C {devices/opin.sym} 40 1170 0 0 {name=p40 lab=CB13}
C {devices/opin.sym} 40 1200 0 0 {name=p41 lab=C14}
C {devices/opin.sym} 40 1230 0 0 {name=p42 lab=CB14}
C {devices/opin.sym} 40 1260 0 0 {name=p43 lab=C15}
C {devices/opin.sym} 40 1290 0 0 {name=p44 lab=CB15}
C {devices/opin.sym} 40 1320 0 0 {name=p45 lab=C16}
C {devices/opin.sym} 40 1350 0 0 {name=p46 lab=CB16}
C {devices/opin.sym} 40 1380 0 0 {name=p47 lab=C17}
C {devices/opin.sym} 40 1410 0 0 {name=p48 lab=CB17}
C {devices/opin.sym} 40 1440 0 0 {name=p49 lab=C18}
C {devices/opin.sym} 40 1470 0 0 {name=p50 lab=CB18}
C {devices/opin.sym} 40 1500 0 0 {name=p51 lab=C19}
C {devices/opin.sym} 40 1530 0 0 {name=p52 lab=CB19}
C {devices/opin.sym} 40 1560 0 0 {name=p53 lab=C20}
C {devices/opin.sym} 40 1590 0 0 {name=p54 lab=CB20}
C {devices/opin.sym} 40 1620 0 0 {name=p55 lab=C21}
C {devices/opin.sym} 40 1650 0 0 {name=p56 lab=CB21}
C {devices/opin.sym} 40 1680 0 0 {name=p57 lab=C22}
C {devices/opin.sym} 40 1710 0 0 {name=p58 lab=CB22}
C {devices/opin.sym} 40 1740 0 0 {name=p59 lab=C23}
C {devices/opin.sym} 40 1770 0 0 {name=p60 lab=CB23}
C {devices/opin.sym} 40 1800 0 0 {name=p61 lab=C24}
C {devices/opin.sym} 40 1830 0 0 {name=p62 lab=CB24}
C {devices/opin.sym} 40 1860 0 0 {name=p63 lab=C25}
C {devices/opin.sym} 40 1890 0 0 {name=p64 lab=CB25}
C {devices/opin.sym} 40 1920 0 0 {name=p65 lab=C26}
C {devices/opin.sym} 40 1950 0 0 {name=p66 lab=CB26}
C {devices/opin.sym} 40 1980 0 0 {name=p67 lab=C27}
C {devices/opin.sym} 40 2010 0 0 {name=p68 lab=CB27}
C {devices/opin.sym} 40 2040 0 0 {name=p69 lab=C28}
C {devices/opin.sym} 40 2070 0 0 {name=p70 lab=CB28}
C {devices/opin.sym} 40 2100 0 0 {name=p71 lab=C29}
C {devices/opin.sym} 40 2130 0 0 {name=p72 lab=CB29}
C {devices/opin.sym} 40 2160 0 0 {name=p73 lab=C30}
C {devices/opin.sym} 40 2190 0 0 {name=p74 lab=CB30}
C {devices/opin.sym} 40 2220 0 0 {name=p75 lab=C31}
C {devices/opin.sym} 40 2250 0 0 {name=p76 lab=CB31}
C {devices/iopin.sym} 40 2280 0 0 {name=p77 lab=VDD}
C {devices/iopin.sym} 40 2310 0 0 {name=p78 lab=VSS}
C {sky130_stdcells/inv_1.sym} 400 0 0 0 {name=xf1b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 0 0 0 {name=l1 lab=D0}
C {devices/lab_pin.sym} 440 0 0 1 {name=l2 lab=F1B}
C {sky130_stdcells/inv_1.sym} 600 0 0 0 {name=xf1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 0 0 0 {name=l3 lab=F1B}
C {devices/lab_pin.sym} 640 0 0 1 {name=l4 lab=F1}
C {sky130_stdcells/inv_1.sym} 400 100 0 0 {name=xf2b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 100 0 0 {name=l5 lab=D1}
C {devices/lab_pin.sym} 440 100 0 1 {name=l6 lab=F2B}
C {sky130_stdcells/inv_1.sym} 600 100 0 0 {name=xf2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 100 0 0 {name=l7 lab=F2B}
C {devices/lab_pin.sym} 640 100 0 1 {name=l8 lab=F2}
C {sky130_stdcells/inv_1.sym} 400 200 0 0 {name=xf4b VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 360 200 0 0 {name=l9 lab=D2}
C {devices/lab_pin.sym} 440 200 0 1 {name=l10 lab=F4B}
C {sky130_stdcells/inv_1.sym} 600 200 0 0 {name=xf4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 560 200 0 0 {name=l11 lab=F4B}
C {devices/lab_pin.sym} 640 200 0 1 {name=l12 lab=F4}
C {sky130_stdcells/inv_1.sym} 1000 0 0 0 {name=xcb16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 960 0 0 0 {name=l13 lab=D7}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l14 lab=CB16}
C {sky130_stdcells/inv_1.sym} 1250 0 0 0 {name=xc16 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1210 0 0 0 {name=l15 lab=CB16}
C {devices/lab_pin.sym} 1290 0 0 1 {name=l16 lab=C16}
C {sky130_stdcells/nor2_1.sym} 1500 0 0 0 {name=xcb8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 -20 0 0 {name=l17 lab=C16}
C {devices/lab_pin.sym} 1440 20 0 0 {name=l18 lab=D6}
C {devices/lab_pin.sym} 1560 0 0 1 {name=l19 lab=CB8}
C {sky130_stdcells/inv_1.sym} 1750 0 0 0 {name=xc8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 0 0 0 {name=l20 lab=CB8}
C {devices/lab_pin.sym} 1790 0 0 1 {name=l21 lab=C8}
C {sky130_stdcells/nand2_1.sym} 1500 150 0 0 {name=xcb24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1440 130 0 0 {name=l22 lab=C16}
C {devices/lab_pin.sym} 1440 170 0 0 {name=l23 lab=D6}
C {devices/lab_pin.sym} 1560 150 0 1 {name=l24 lab=CB24}
C {sky130_stdcells/inv_1.sym} 1750 150 0 0 {name=xc24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1710 150 0 0 {name=l25 lab=CB24}
C {devices/lab_pin.sym} 1790 150 0 1 {name=l26 lab=C24}
C {sky130_stdcells/nor2_1.sym} 2000 0 0 0 {name=xcb4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 -20 0 0 {name=l27 lab=C8}
C {devices/lab_pin.sym} 1940 20 0 0 {name=l28 lab=D5}
C {devices/lab_pin.sym} 2060 0 0 1 {name=l29 lab=CB4}
C {sky130_stdcells/inv_1.sym} 2250 0 0 0 {name=xc4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2210 0 0 0 {name=l30 lab=CB4}
C {devices/lab_pin.sym} 2290 0 0 1 {name=l31 lab=C4}
C {sky130_stdcells/a21oi_1.sym} 2000 150 0 0 {name=xcb12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1920 110 0 0 {name=l32 lab=C8}
C {devices/lab_pin.sym} 1920 150 0 0 {name=l33 lab=D5}
C {devices/lab_pin.sym} 1920 190 0 0 {name=l34 lab=C16}
C {devices/lab_pin.sym} 2080 150 0 1 {name=l35 lab=CB12}
C {sky130_stdcells/inv_1.sym} 2250 150 0 0 {name=xc12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2210 150 0 0 {name=l36 lab=CB12}
C {devices/lab_pin.sym} 2290 150 0 1 {name=l37 lab=C12}
C {sky130_stdcells/a21oi_1.sym} 2000 300 0 0 {name=xcb20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1920 260 0 0 {name=l38 lab=C16}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l39 lab=D5}
C {devices/lab_pin.sym} 1920 340 0 0 {name=l40 lab=C24}
C {devices/lab_pin.sym} 2080 300 0 1 {name=l41 lab=CB20}
C {sky130_stdcells/inv_1.sym} 2250 300 0 0 {name=xc20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2210 300 0 0 {name=l42 lab=CB20}
C {devices/lab_pin.sym} 2290 300 0 1 {name=l43 lab=C20}
C {sky130_stdcells/nand2_1.sym} 2000 450 0 0 {name=xcb28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 1940 430 0 0 {name=l44 lab=C24}
C {devices/lab_pin.sym} 1940 470 0 0 {name=l45 lab=D5}
C {devices/lab_pin.sym} 2060 450 0 1 {name=l46 lab=CB28}
C {sky130_stdcells/inv_1.sym} 2250 450 0 0 {name=xc28 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2210 450 0 0 {name=l47 lab=CB28}
C {devices/lab_pin.sym} 2290 450 0 1 {name=l48 lab=C28}
C {sky130_stdcells/nor2_1.sym} 2500 0 0 0 {name=xcb2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 -20 0 0 {name=l49 lab=C4}
C {devices/lab_pin.sym} 2440 20 0 0 {name=l50 lab=D4}
C {devices/lab_pin.sym} 2560 0 0 1 {name=l51 lab=CB2}
C {sky130_stdcells/inv_1.sym} 2750 0 0 0 {name=xc2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 0 0 0 {name=l52 lab=CB2}
C {devices/lab_pin.sym} 2790 0 0 1 {name=l53 lab=C2}
C {sky130_stdcells/a21oi_1.sym} 2500 150 0 0 {name=xcb6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2420 110 0 0 {name=l54 lab=C4}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l55 lab=D4}
C {devices/lab_pin.sym} 2420 190 0 0 {name=l56 lab=C8}
C {devices/lab_pin.sym} 2580 150 0 1 {name=l57 lab=CB6}
C {sky130_stdcells/inv_1.sym} 2750 150 0 0 {name=xc6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 150 0 0 {name=l58 lab=CB6}
C {devices/lab_pin.sym} 2790 150 0 1 {name=l59 lab=C6}
C {sky130_stdcells/a21oi_1.sym} 2500 300 0 0 {name=xcb10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2420 260 0 0 {name=l60 lab=C8}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l61 lab=D4}
C {devices/lab_pin.sym} 2420 340 0 0 {name=l62 lab=C12}
C {devices/lab_pin.sym} 2580 300 0 1 {name=l63 lab=CB10}
C {sky130_stdcells/inv_1.sym} 2750 300 0 0 {name=xc10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 300 0 0 {name=l64 lab=CB10}
C {devices/lab_pin.sym} 2790 300 0 1 {name=l65 lab=C10}
C {sky130_stdcells/a21oi_1.sym} 2500 450 0 0 {name=xcb14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2420 410 0 0 {name=l66 lab=C12}
C {devices/lab_pin.sym} 2420 450 0 0 {name=l67 lab=D4}
C {devices/lab_pin.sym} 2420 490 0 0 {name=l68 lab=C16}
C {devices/lab_pin.sym} 2580 450 0 1 {name=l69 lab=CB14}
C {sky130_stdcells/inv_1.sym} 2750 450 0 0 {name=xc14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 450 0 0 {name=l70 lab=CB14}
C {devices/lab_pin.sym} 2790 450 0 1 {name=l71 lab=C14}
C {sky130_stdcells/a21oi_1.sym} 2500 600 0 0 {name=xcb18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2420 560 0 0 {name=l72 lab=C16}
C {devices/lab_pin.sym} 2420 600 0 0 {name=l73 lab=D4}
C {devices/lab_pin.sym} 2420 640 0 0 {name=l74 lab=C20}
C {devices/lab_pin.sym} 2580 600 0 1 {name=l75 lab=CB18}
C {sky130_stdcells/inv_1.sym} 2750 600 0 0 {name=xc18 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 600 0 0 {name=l76 lab=CB18}
C {devices/lab_pin.sym} 2790 600 0 1 {name=l77 lab=C18}
C {sky130_stdcells/a21oi_1.sym} 2500 750 0 0 {name=xcb22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2420 710 0 0 {name=l78 lab=C20}
C {devices/lab_pin.sym} 2420 750 0 0 {name=l79 lab=D4}
C {devices/lab_pin.sym} 2420 790 0 0 {name=l80 lab=C24}
C {devices/lab_pin.sym} 2580 750 0 1 {name=l81 lab=CB22}
C {sky130_stdcells/inv_1.sym} 2750 750 0 0 {name=xc22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 750 0 0 {name=l82 lab=CB22}
C {devices/lab_pin.sym} 2790 750 0 1 {name=l83 lab=C22}
C {sky130_stdcells/a21oi_1.sym} 2500 900 0 0 {name=xcb26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2420 860 0 0 {name=l84 lab=C24}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l85 lab=D4}
C {devices/lab_pin.sym} 2420 940 0 0 {name=l86 lab=C28}
C {devices/lab_pin.sym} 2580 900 0 1 {name=l87 lab=CB26}
C {sky130_stdcells/inv_1.sym} 2750 900 0 0 {name=xc26 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 900 0 0 {name=l88 lab=CB26}
C {devices/lab_pin.sym} 2790 900 0 1 {name=l89 lab=C26}
C {sky130_stdcells/nand2_1.sym} 2500 1050 0 0 {name=xcb30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2440 1030 0 0 {name=l90 lab=C28}
C {devices/lab_pin.sym} 2440 1070 0 0 {name=l91 lab=D4}
C {devices/lab_pin.sym} 2560 1050 0 1 {name=l92 lab=CB30}
C {sky130_stdcells/inv_1.sym} 2750 1050 0 0 {name=xc30 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2710 1050 0 0 {name=l93 lab=CB30}
C {devices/lab_pin.sym} 2790 1050 0 1 {name=l94 lab=C30}
C {sky130_stdcells/nor2_1.sym} 3000 0 0 0 {name=xcb1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2940 -20 0 0 {name=l95 lab=C2}
C {devices/lab_pin.sym} 2940 20 0 0 {name=l96 lab=D3}
C {devices/lab_pin.sym} 3060 0 0 1 {name=l97 lab=CB1}
C {sky130_stdcells/inv_1.sym} 3250 0 0 0 {name=xc1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 0 0 0 {name=l98 lab=CB1}
C {devices/lab_pin.sym} 3290 0 0 1 {name=l99 lab=C1}
C {sky130_stdcells/a21oi_1.sym} 3000 150 0 0 {name=xcb3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 110 0 0 {name=l100 lab=C2}
C {devices/lab_pin.sym} 2920 150 0 0 {name=l101 lab=D3}
C {devices/lab_pin.sym} 2920 190 0 0 {name=l102 lab=C4}
C {devices/lab_pin.sym} 3080 150 0 1 {name=l103 lab=CB3}
C {sky130_stdcells/inv_1.sym} 3250 150 0 0 {name=xc3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 150 0 0 {name=l104 lab=CB3}
C {devices/lab_pin.sym} 3290 150 0 1 {name=l105 lab=C3}
C {sky130_stdcells/a21oi_1.sym} 3000 300 0 0 {name=xcb5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 260 0 0 {name=l106 lab=C4}
C {devices/lab_pin.sym} 2920 300 0 0 {name=l107 lab=D3}
C {devices/lab_pin.sym} 2920 340 0 0 {name=l108 lab=C6}
C {devices/lab_pin.sym} 3080 300 0 1 {name=l109 lab=CB5}
C {sky130_stdcells/inv_1.sym} 3250 300 0 0 {name=xc5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 300 0 0 {name=l110 lab=CB5}
C {devices/lab_pin.sym} 3290 300 0 1 {name=l111 lab=C5}
C {sky130_stdcells/a21oi_1.sym} 3000 450 0 0 {name=xcb7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 410 0 0 {name=l112 lab=C6}
C {devices/lab_pin.sym} 2920 450 0 0 {name=l113 lab=D3}
C {devices/lab_pin.sym} 2920 490 0 0 {name=l114 lab=C8}
C {devices/lab_pin.sym} 3080 450 0 1 {name=l115 lab=CB7}
C {sky130_stdcells/inv_1.sym} 3250 450 0 0 {name=xc7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 450 0 0 {name=l116 lab=CB7}
C {devices/lab_pin.sym} 3290 450 0 1 {name=l117 lab=C7}
C {sky130_stdcells/a21oi_1.sym} 3000 600 0 0 {name=xcb9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 560 0 0 {name=l118 lab=C8}
C {devices/lab_pin.sym} 2920 600 0 0 {name=l119 lab=D3}
C {devices/lab_pin.sym} 2920 640 0 0 {name=l120 lab=C10}
C {devices/lab_pin.sym} 3080 600 0 1 {name=l121 lab=CB9}
C {sky130_stdcells/inv_1.sym} 3250 600 0 0 {name=xc9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 600 0 0 {name=l122 lab=CB9}
C {devices/lab_pin.sym} 3290 600 0 1 {name=l123 lab=C9}
C {sky130_stdcells/a21oi_1.sym} 3000 750 0 0 {name=xcb11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 710 0 0 {name=l124 lab=C10}
C {devices/lab_pin.sym} 2920 750 0 0 {name=l125 lab=D3}
C {devices/lab_pin.sym} 2920 790 0 0 {name=l126 lab=C12}
C {devices/lab_pin.sym} 3080 750 0 1 {name=l127 lab=CB11}
C {sky130_stdcells/inv_1.sym} 3250 750 0 0 {name=xc11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 750 0 0 {name=l128 lab=CB11}
C {devices/lab_pin.sym} 3290 750 0 1 {name=l129 lab=C11}
C {sky130_stdcells/a21oi_1.sym} 3000 900 0 0 {name=xcb13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 860 0 0 {name=l130 lab=C12}
C {devices/lab_pin.sym} 2920 900 0 0 {name=l131 lab=D3}
C {devices/lab_pin.sym} 2920 940 0 0 {name=l132 lab=C14}
C {devices/lab_pin.sym} 3080 900 0 1 {name=l133 lab=CB13}
C {sky130_stdcells/inv_1.sym} 3250 900 0 0 {name=xc13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 900 0 0 {name=l134 lab=CB13}
C {devices/lab_pin.sym} 3290 900 0 1 {name=l135 lab=C13}
C {sky130_stdcells/a21oi_1.sym} 3000 1050 0 0 {name=xcb15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 1010 0 0 {name=l136 lab=C14}
C {devices/lab_pin.sym} 2920 1050 0 0 {name=l137 lab=D3}
C {devices/lab_pin.sym} 2920 1090 0 0 {name=l138 lab=C16}
C {devices/lab_pin.sym} 3080 1050 0 1 {name=l139 lab=CB15}
C {sky130_stdcells/inv_1.sym} 3250 1050 0 0 {name=xc15 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 1050 0 0 {name=l140 lab=CB15}
C {devices/lab_pin.sym} 3290 1050 0 1 {name=l141 lab=C15}
C {sky130_stdcells/a21oi_1.sym} 3000 1200 0 0 {name=xcb17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 1160 0 0 {name=l142 lab=C16}
C {devices/lab_pin.sym} 2920 1200 0 0 {name=l143 lab=D3}
C {devices/lab_pin.sym} 2920 1240 0 0 {name=l144 lab=C18}
C {devices/lab_pin.sym} 3080 1200 0 1 {name=l145 lab=CB17}
C {sky130_stdcells/inv_1.sym} 3250 1200 0 0 {name=xc17 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 1200 0 0 {name=l146 lab=CB17}
C {devices/lab_pin.sym} 3290 1200 0 1 {name=l147 lab=C17}
C {sky130_stdcells/a21oi_1.sym} 3000 1350 0 0 {name=xcb19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 1310 0 0 {name=l148 lab=C18}
C {devices/lab_pin.sym} 2920 1350 0 0 {name=l149 lab=D3}
C {devices/lab_pin.sym} 2920 1390 0 0 {name=l150 lab=C20}
C {devices/lab_pin.sym} 3080 1350 0 1 {name=l151 lab=CB19}
C {sky130_stdcells/inv_1.sym} 3250 1350 0 0 {name=xc19 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 1350 0 0 {name=l152 lab=CB19}
C {devices/lab_pin.sym} 3290 1350 0 1 {name=l153 lab=C19}
C {sky130_stdcells/a21oi_1.sym} 3000 1500 0 0 {name=xcb21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 1460 0 0 {name=l154 lab=C20}
C {devices/lab_pin.sym} 2920 1500 0 0 {name=l155 lab=D3}
C {devices/lab_pin.sym} 2920 1540 0 0 {name=l156 lab=C22}
C {devices/lab_pin.sym} 3080 1500 0 1 {name=l157 lab=CB21}
C {sky130_stdcells/inv_1.sym} 3250 1500 0 0 {name=xc21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 1500 0 0 {name=l158 lab=CB21}
C {devices/lab_pin.sym} 3290 1500 0 1 {name=l159 lab=C21}
C {sky130_stdcells/a21oi_1.sym} 3000 1650 0 0 {name=xcb23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 1610 0 0 {name=l160 lab=C22}
C {devices/lab_pin.sym} 2920 1650 0 0 {name=l161 lab=D3}
C {devices/lab_pin.sym} 2920 1690 0 0 {name=l162 lab=C24}
C {devices/lab_pin.sym} 3080 1650 0 1 {name=l163 lab=CB23}
C {sky130_stdcells/inv_1.sym} 3250 1650 0 0 {name=xc23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 1650 0 0 {name=l164 lab=CB23}
C {devices/lab_pin.sym} 3290 1650 0 1 {name=l165 lab=C23}
C {sky130_stdcells/a21oi_1.sym} 3000 1800 0 0 {name=xcb25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 1760 0 0 {name=l166 lab=C24}
C {devices/lab_pin.sym} 2920 1800 0 0 {name=l167 lab=D3}
C {devices/lab_pin.sym} 2920 1840 0 0 {name=l168 lab=C26}
C {devices/lab_pin.sym} 3080 1800 0 1 {name=l169 lab=CB25}
C {sky130_stdcells/inv_1.sym} 3250 1800 0 0 {name=xc25 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 1800 0 0 {name=l170 lab=CB25}
C {devices/lab_pin.sym} 3290 1800 0 1 {name=l171 lab=C25}
C {sky130_stdcells/a21oi_1.sym} 3000 1950 0 0 {name=xcb27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 1910 0 0 {name=l172 lab=C26}
C {devices/lab_pin.sym} 2920 1950 0 0 {name=l173 lab=D3}
C {devices/lab_pin.sym} 2920 1990 0 0 {name=l174 lab=C28}
C {devices/lab_pin.sym} 3080 1950 0 1 {name=l175 lab=CB27}
C {sky130_stdcells/inv_1.sym} 3250 1950 0 0 {name=xc27 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 1950 0 0 {name=l176 lab=CB27}
C {devices/lab_pin.sym} 3290 1950 0 1 {name=l177 lab=C27}
C {sky130_stdcells/a21oi_1.sym} 3000 2100 0 0 {name=xcb29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2920 2060 0 0 {name=l178 lab=C28}
C {devices/lab_pin.sym} 2920 2100 0 0 {name=l179 lab=D3}
C {devices/lab_pin.sym} 2920 2140 0 0 {name=l180 lab=C30}
C {devices/lab_pin.sym} 3080 2100 0 1 {name=l181 lab=CB29}
C {sky130_stdcells/inv_1.sym} 3250 2100 0 0 {name=xc29 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 2100 0 0 {name=l182 lab=CB29}
C {devices/lab_pin.sym} 3290 2100 0 1 {name=l183 lab=C29}
C {sky130_stdcells/nand2_1.sym} 3000 2250 0 0 {name=xcb31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 2940 2230 0 0 {name=l184 lab=C30}
C {devices/lab_pin.sym} 2940 2270 0 0 {name=l185 lab=D3}
C {devices/lab_pin.sym} 3060 2250 0 1 {name=l186 lab=CB31}
C {sky130_stdcells/inv_1.sym} 3250 2250 0 0 {name=xc31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__}
C {devices/lab_pin.sym} 3210 2250 0 0 {name=l187 lab=CB31}
C {devices/lab_pin.sym} 3290 2250 0 1 {name=l188 lab=C31}
