Thermometer decoder
===================

The cell trim8_decoder turns the five coarse bits D7 to D3 into 31
thermometer lines and buffers the three fine bits D2 to D0. Line C_k is high
when the coarse value c (D7 is its MSB) is at least k, and CB_k is its
complement. Every output is driven by a static CMOS gate of the
sky130_fd_sc_hd library, so it sits at a rail, and each C_k/CB_k pair drives
the two switch gates of one unit cell. F1, F2 and F4 follow D0, D1 and D2, and
F1B, F2B and F4B are their complements. They drive the switch gates of the
1-, 2- and 4-unit fine bits.

Logic
-----

The lines are built level by level without a predecoder. Line k on level j
is an odd multiple of 2^j, and it follows from the two lines 2^j either side
of it and from coarse bit j (D3 for level 0 up to D7 for level 4)::

    C_k = C_(k+2^j) OR (C_(k-2^j) AND bit j)

C_0 counts as high and C_32 as low. An a21oi_1 on C_(k-2^j), bit j and
C_(k+2^j) therefore gives CB_k, and an inv_1 turns it into C_k. The lowest
line of a level needs only a nor2_1 (C_(k+2^j) and bit j), the highest only
a nand2_1 (C_(k-2^j) and bit j), and C16 is D7 through two inverters. Each
fine bit passes through two inverters, the first giving the complement. The
generator follows the same rule for any coarse count from 1 to 8 and refuses
the others.

A line on level j also feeds 2j gate inputs on the levels below it (eight
for C16). The decoder is static, so the extra load only slows the edges.

Ports
-----

The subckt ports are in this order.

==============================  =========  =======================================
Port                            Direction  Description
==============================  =========  =======================================
D0 to D7                        input      code, D7 is the MSB
F1, F1B, F2, F2B, F4, F4B       output     fine-bit switch gates and complements
C1, CB1, C2, CB2 ... C31, CB31  output     thermometer lines and complements
VDD                             supply     1.8 V, on VPWR and VPB of every cell
VSS                             supply     ground, on VGND and VNB of every cell
==============================  =========  =======================================

The decoder has no ground of its own. Two grounds that both tap the
substrate would be shorted in extraction, so the cells share VSS with the
guard ring and the nfet bodies.

Cells
-----

The cells are placed as instances of the kit's own symbols, all of drive
strength 1.

=========  =====  =====================  ===========
Cell       Count  Use                    Transistors
=========  =====  =====================  ===========
inv_1      38     C_k, C16's CB, fines   76
a21oi_1    22     inner lines            132
nor2_1     4      C8, C4, C2, C1         16
nand2_1    4      C24, C28, C30, C31     16
Total      68                            240
=========  =====  =====================  ===========

The schematic holds no tap cells (sky130_fd_sc_hd__tapvpwrvgnd_1), because
they contain no devices. The layout must place them within reach of every
cell, because a lone sky130_fd_sc_hd cell shows tap faults in Magic's full
DRC.

Test
----

You run the test with::

    tclsh tests/decoder.test

It writes the schematic into build/tests/decoder, netlists it with
lib/avert/xschem_netlist.sh, checks the port order and counts the kit
transistors. It then simulates all 256 codes at tt, ss, ff and ss_hot with
the kit's standard-cell netlist, in one DC sweep for each corner. Behavioural
sources on the swept code drive the inputs, so each code starts from the
solution of the one before. Every output must be within 5 mV of its rail at
every code. The test also runs a hand-made netlist with one wrong line and a
netlist that names a cell the kit lacks, and both must be reported.

The supply current is taken at codes 0 and 255 in a second sweep with gmin
at 1e-15 S. ngspice's default of 1e-12 S across every junction adds about
0.17 nA at tt that no device draws, so a deck with the default gmin reads
0.23 nA at code 0. Use the figure that matches the gmin of your own deck.

The run of the test gave the following.

=======  ===========  ======================  ========================
Corner   Worst error  Current at code 0 (pA)  Current at code 255 (pA)
=======  ===========  ======================  ========================
tt       0.06 µV      57.2                    62.4
ss       0.06 µV      39.3                    42.9
ff       0.06 µV      102.7                   103.4
ss_hot   0.09 µV      101.0                   98.8
=======  ===========  ======================  ========================

A sweep point costs about 42 Newton iterations with the project's
.spiceinit, as much as a cold operating point of this netlist, so the tt deck
took 13 to 18 s of CPU on the shared machine, of which about 1.4 s is
parsing. The whole test takes about 30 s with two ngspice runs at a time.
