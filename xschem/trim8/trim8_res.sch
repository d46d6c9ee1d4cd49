v {xschem version=3.4.7 file_version=1.2 written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -60 0 0 {name=p1 lab=A}
C {devices/iopin.sym} 40 -30 0 0 {name=p2 lab=B}
C {devices/iopin.sym} 40 0 0 0 {name=p3 lab=VSS}
C {sky130_fd_pr/res_xhigh_po_0p69.sym} 200 0 2 0 {name=R1 L=37.33 model=res_xhigh_po_0p69 spiceprefix=X mult=1}
C {devices/lab_pin.sym} 200 -30 0 1 {name=l1 lab=A}
C {devices/lab_pin.sym} 200 30 0 1 {name=l2 lab=B}
C {devices/lab_pin.sym} 220 0 0 1 {name=l3 lab=VSS}
