v {xschem version=3.4.7 file_version=1.2 written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
}
G {}
K {}
V {}
S {}
E {}
C {devices/opin.sym} 40 -230 0 0 {name=p1 lab=VB}
C {devices/opin.sym} 40 -200 0 0 {name=p2 lab=VCAS}
C {devices/iopin.sym} 40 -170 0 0 {name=p3 lab=VDD}
C {devices/iopin.sym} 40 -140 0 0 {name=p4 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 0 2 0 {name=Rb1 L=112.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=t1}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 100 2 0 {name=Rb2 L=112.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 70 0 1 {name=l4 lab=t1}
C {devices/lab_pin.sym} 200 130 0 1 {name=l5 lab=t2}
C {devices/lab_pin.sym} 220 100 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 200 2 0 {name=Rb3 L=112.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 170 0 1 {name=l7 lab=t2}
C {devices/lab_pin.sym} 200 230 0 1 {name=l8 lab=t3}
C {devices/lab_pin.sym} 220 200 0 1 {name=l9 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 300 2 0 {name=Rb4 L=112.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 270 0 1 {name=l10 lab=t3}
C {devices/lab_pin.sym} 200 330 0 1 {name=l11 lab=t4}
C {devices/lab_pin.sym} 220 300 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 400 2 0 {name=Rb5 L=112.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 370 0 1 {name=l13 lab=t4}
C {devices/lab_pin.sym} 200 430 0 1 {name=l14 lab=t5}
C {devices/lab_pin.sym} 220 400 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 500 2 0 {name=Rb6 L=112.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 470 0 1 {name=l16 lab=t5}
C {devices/lab_pin.sym} 200 530 0 1 {name=l17 lab=VCAS}
C {devices/lab_pin.sym} 220 500 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p35.sym} 200 600 2 0 {name=Rb7 L=112.81 model=res_xhigh_po_0p35 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 570 0 1 {name=l19 lab=VCAS}
C {devices/lab_pin.sym} 200 630 0 1 {name=l20 lab=VB}
C {devices/lab_pin.sym} 220 600 0 1 {name=l21 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 200 0 0 {name=Msrc1 W=0.79 L=14.975 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 200 0 0 {name=l22 lab=VB}
C {devices/lab_pin.sym} 620 230 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 620 200 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=Msrc2 W=0.79 L=14.975 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 100 0 0 {name=l25 lab=VB}
C {devices/lab_pin.sym} 620 130 0 1 {name=l26 lab=src1}
C {devices/lab_pin.sym} 620 100 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=Msrc3 W=0.79 L=14.975 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 0 0 0 {name=l28 lab=VB}
C {devices/lab_pin.sym} 620 30 0 1 {name=l29 lab=src2}
C {devices/lab_pin.sym} 620 0 0 1 {name=l30 lab=VSS}
N 620 170 620 130 {lab=src1}
N 620 70 620 30 {lab=src2}
C {sky130_fd_pr/nfet_01v8.sym} 600 -100 0 0 {name=Mcas W=1 L=4 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l31 lab=VCAS}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=VSS}
N 620 -70 620 -50 {lab=src}
N 620 -50 620 -30 {lab=src}
C {devices/lab_pin.sym} 620 -50 0 1 {name=l33 lab=src}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=Msw W=0.42 L=0.5 nf=1 mult=10 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l34 lab=VB}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l36 lab=VSS}
N 620 -170 620 -150 {lab=cas}
N 620 -150 620 -130 {lab=cas}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l37 lab=cas}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=Mcap W=9.285 L=20 nf=1 mult=8 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l38 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l39 lab=VB}
C {devices/lab_pin.sym} 920 30 0 1 {name=l40 lab=VSS}
C {devices/lab_pin.sym} 920 0 0 1 {name=l41 lab=VSS}
