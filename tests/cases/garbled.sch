v {xschem version=3.4.7 file_version=1.2 garbled schematic for the netlist script test
}
C {sky130_fd_pr/nfet_01v8.sym 0 0 0 0 {name=M1 L=0.5 W=
N 0 -30 0 -80 {lab=OUT
