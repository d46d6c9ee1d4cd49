v {xschem version=3.4.7 file_version=1.2 written by avert emit -config cfg/trim8.tcl -xschem xschem/trim8 -magic magic/trim8
}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 40 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 40 -170 0 0 {name=p2 lab=FINE}
C {devices/iopin.sym} 40 -140 0 0 {name=p3 lab=OUT}
C {devices/iopin.sym} 40 -110 0 0 {name=p4 lab=VSS}
C {trim8_res.sym} 300 0 0 0 {name=XDL}
C {devices/lab_pin.sym} 400 0 0 1 {name=l1 lab=VSS}
C {devices/lab_pin.sym} 400 20 0 1 {name=l2 lab=VSS}
C {devices/lab_pin.sym} 400 40 0 1 {name=l3 lab=VSS}
C {trim8_res.sym} 600 0 0 0 {name=XR2_1}
C {devices/lab_pin.sym} 700 0 0 1 {name=l4 lab=FINE}
C {devices/lab_pin.sym} 700 20 0 1 {name=l5 lab=n1}
C {devices/lab_pin.sym} 700 40 0 1 {name=l6 lab=VSS}
C {trim8_res.sym} 900 0 0 0 {name=XR2_2}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 1000 20 0 1 {name=l8 lab=n2}
C {devices/lab_pin.sym} 1000 40 0 1 {name=l9 lab=VSS}
C {trim8_res.sym} 1200 0 0 0 {name=XR2_3}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l10 lab=n2}
C {devices/lab_pin.sym} 1300 20 0 1 {name=l11 lab=n3}
C {devices/lab_pin.sym} 1300 40 0 1 {name=l12 lab=VSS}
C {trim8_res.sym} 1500 0 0 0 {name=XR1}
C {devices/lab_pin.sym} 1600 0 0 1 {name=l13 lab=VDD}
C {devices/lab_pin.sym} 1600 20 0 1 {name=l14 lab=FINE}
C {devices/lab_pin.sym} 1600 40 0 1 {name=l15 lab=VSS}
C {trim8_res.sym} 1800 0 0 0 {name=XR2_4}
C {devices/lab_pin.sym} 1900 0 0 1 {name=l16 lab=n3}
C {devices/lab_pin.sym} 1900 20 0 1 {name=l17 lab=n4}
C {devices/lab_pin.sym} 1900 40 0 1 {name=l18 lab=VSS}
C {trim8_res.sym} 2100 0 0 0 {name=XR2_5}
C {devices/lab_pin.sym} 2200 0 0 1 {name=l19 lab=n4}
C {devices/lab_pin.sym} 2200 20 0 1 {name=l20 lab=n5}
C {devices/lab_pin.sym} 2200 40 0 1 {name=l21 lab=VSS}
C {trim8_res.sym} 2400 0 0 0 {name=XR2_6}
C {devices/lab_pin.sym} 2500 0 0 1 {name=l22 lab=n5}
C {devices/lab_pin.sym} 2500 20 0 1 {name=l23 lab=n6}
C {devices/lab_pin.sym} 2500 40 0 1 {name=l24 lab=VSS}
C {trim8_res.sym} 2700 0 0 0 {name=XR2_7}
C {devices/lab_pin.sym} 2800 0 0 1 {name=l25 lab=n6}
C {devices/lab_pin.sym} 2800 20 0 1 {name=l26 lab=OUT}
C {devices/lab_pin.sym} 2800 40 0 1 {name=l27 lab=VSS}
C {trim8_res.sym} 3000 0 0 0 {name=XDR}
C {devices/lab_pin.sym} 3100 0 0 1 {name=l28 lab=VSS}
C {devices/lab_pin.sym} 3100 20 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 3100 40 0 1 {name=l30 lab=VSS}
