v {xschem version=3.4.7 file_version=1.2 trim8 placed in a user's schematic beside a kit capacitor
}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=CODE[7:0]}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=VPWR}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=VGND}
C {devices/opin.sym} -400 120 0 0 {name=p4 lab=TUNE}
C {trim8.sym} 0 0 0 0 {name=xtrim}
C {devices/lab_pin.sym} -100 0 0 0 {name=l1 lab=CODE[0]}
C {devices/lab_pin.sym} -100 20 0 0 {name=l2 lab=CODE[1]}
C {devices/lab_pin.sym} -100 40 0 0 {name=l3 lab=CODE[2]}
C {devices/lab_pin.sym} -100 60 0 0 {name=l4 lab=CODE[3]}
C {devices/lab_pin.sym} -100 80 0 0 {name=l5 lab=CODE[4]}
C {devices/lab_pin.sym} -100 100 0 0 {name=l6 lab=CODE[5]}
C {devices/lab_pin.sym} -100 120 0 0 {name=l7 lab=CODE[6]}
C {devices/lab_pin.sym} -100 140 0 0 {name=l8 lab=CODE[7]}
C {devices/lab_pin.sym} 100 0 0 1 {name=l9 lab=TUNE}
C {devices/lab_pin.sym} 100 20 0 1 {name=l10 lab=VPWR}
C {devices/lab_pin.sym} 100 40 0 1 {name=l11 lab=VGND}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=C1 model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 1 {name=l12 lab=TUNE}
C {devices/lab_pin.sym} 300 130 0 1 {name=l13 lab=VGND}
