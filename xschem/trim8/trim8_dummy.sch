v {xschem version=3.4.7 file_version=1.2 written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -230 0 0 {name=p1 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=Msrc1 W=0.79 L=14.975 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 200 0 0 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 420 230 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=Msrc2 W=0.79 L=14.975 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 100 0 0 {name=l4 lab=VSS}
C {devices/lab_pin.sym} 420 130 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 420 100 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=Msrc3 W=0.79 L=14.975 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 0 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 30 0 1 {name=l8 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l9 lab=VSS}
N 420 170 420 130 {lab=VSS}
N 420 70 420 30 {lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -100 0 0 {name=Mcas W=1 L=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l11 lab=VSS}
N 420 -70 420 -50 {lab=VSS}
N 420 -50 420 -30 {lab=VSS}
C {devices/lab_pin.sym} 420 -50 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 -200 0 0 {name=Mon W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l13 lab=VSS}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Moff W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l16 lab=VSS}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l18 lab=VSS}
N 420 -130 420 -150 {lab=VSS}
N 320 -150 420 -150 {lab=VSS}
N 420 -150 620 -150 {lab=VSS}
N 320 -170 320 -150 {lab=VSS}
N 620 -170 620 -150 {lab=VSS}
C {devices/lab_pin.sym} 420 -150 0 1 {name=l19 lab=VSS}
