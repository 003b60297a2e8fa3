v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {RX SERIES STACK} -400 -560 0 0 0.5 0.5 {}
T {Three nfet_01v8, each in its own p-well inside one deep n-well. Off: gate line 0, bias line VDD.
On: gate line VDD, bias line 0. Both ends are DC-blocked, so the stack carries its own DC level.} -400 -500 0 0 0.25 0.25 {}
C {iopin.sym} -380 -380 0 1 {name=p1 lab=a}
C {iopin.sym} -380 -340 0 1 {name=p2 lab=b}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=gate}
C {ipin.sym} -380 -260 0 0 {name=p4 lab=bias}
C {iopin.sym} -380 -220 0 1 {name=p5 lab=vdd}
C {iopin.sym} -380 -180 0 1 {name=p6 lab=vss}
C {iopin.sym} -380 -140 0 1 {name=p7 lab=b1}
C {iopin.sym} -380 -100 0 1 {name=p8 lab=b2}
C {iopin.sym} -380 -60 0 1 {name=p9 lab=b3}
C {iopin.sym} -380 -20 0 1 {name=p10 lab=dnw}

T {BLOCKING CAPACITORS} -200 -400 0 0 0.3 0.3 {}
T {30 pF, 12 Ohm at 900 MHz; bottom plate on the port side,
where its 0.2 pF to substrate is tuned out or harmless} -200 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -250 0 0 {name=C1 model=cap_mim_m3_1 W=122.3 L=122.3 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -280 0 0 {name=l1 sig_type=std_logic lab=n1}
C {lab_pin.sym} -100 -220 0 0 {name=l2 sig_type=std_logic lab=a}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -250 0 0 {name=C2 model=cap_mim_m3_1 W=122.3 L=122.3 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -280 0 0 {name=l3 sig_type=std_logic lab=n4}
C {lab_pin.sym} 0 -220 0 0 {name=l4 sig_type=std_logic lab=b}

T {SWITCH DEVICES} 200 -400 0 0 0.3 0.3 {}
T {460 um each, 5 um fingers: 1.7 Ohm a device at tt, 5 Ohm for the stack.
Device M1 is on the ANT side (port a)} 200 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -250 0 0 {name=M1 L=0.15 W=460 nf=92 ad=66.7 as=68.15 pd=486.68 ps=497.26 nrd=0.00063 nrs=0.00063 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -280 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 200 -250 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 240 -220 0 1 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 -250 0 1 {name=l8 sig_type=std_logic lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 420 -250 0 0 {name=M2 L=0.15 W=460 nf=92 ad=66.7 as=68.15 pd=486.68 ps=497.26 nrd=0.00063 nrs=0.00063 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -280 0 1 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 -250 0 0 {name=l10 sig_type=std_logic lab=g2}
C {lab_pin.sym} 440 -220 0 1 {name=l11 sig_type=std_logic lab=n3}
C {lab_pin.sym} 440 -250 0 1 {name=l12 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 620 -250 0 0 {name=M3 L=0.15 W=460 nf=92 ad=66.7 as=68.15 pd=486.68 ps=497.26 nrd=0.00063 nrs=0.00063 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 640 -280 0 1 {name=l13 sig_type=std_logic lab=n3}
C {lab_pin.sym} 600 -250 0 0 {name=l14 sig_type=std_logic lab=g3}
C {lab_pin.sym} 640 -220 0 1 {name=l15 sig_type=std_logic lab=n4}
C {lab_pin.sym} 640 -250 0 1 {name=l16 sig_type=std_logic lab=b3}

T {GATE RESISTORS} -400 -100 0 0 0.3 0.3 {}
T {10 kOhm, w 0.35 l 9.08} -400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 20 0 0 {name=R1 W=0.35 L=9.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 -10 0 0 {name=l17 sig_type=std_logic lab=gate}
C {lab_pin.sym} -300 50 0 0 {name=l18 sig_type=std_logic lab=g1}
C {lab_pin.sym} -320 20 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -200 20 0 0 {name=R2 W=0.35 L=9.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -200 -10 0 0 {name=l20 sig_type=std_logic lab=gate}
C {lab_pin.sym} -200 50 0 0 {name=l21 sig_type=std_logic lab=g2}
C {lab_pin.sym} -220 20 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} -100 20 0 0 {name=R3 W=0.35 L=9.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -10 0 0 {name=l23 sig_type=std_logic lab=gate}
C {lab_pin.sym} -100 50 0 0 {name=l24 sig_type=std_logic lab=g3}
C {lab_pin.sym} -120 20 0 0 {name=l25 sig_type=std_logic lab=vss}

T {BODY RESISTORS} 0 -100 0 0 0.3 0.3 {}
T {10 kOhm to VSS; bodies need no driver} 0 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 20 0 0 {name=R4 W=0.35 L=9.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -10 0 0 {name=l26 sig_type=std_logic lab=b1}
C {lab_pin.sym} 100 50 0 0 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} 80 20 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 20 0 0 {name=R5 W=0.35 L=9.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -10 0 0 {name=l29 sig_type=std_logic lab=b2}
C {lab_pin.sym} 200 50 0 0 {name=l30 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 20 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 20 0 0 {name=R6 W=0.35 L=9.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -10 0 0 {name=l32 sig_type=std_logic lab=b3}
C {lab_pin.sym} 300 50 0 0 {name=l33 sig_type=std_logic lab=vss}
C {lab_pin.sym} 280 20 0 0 {name=l34 sig_type=std_logic lab=vss}

T {BIAS RESISTORS} 400 -100 0 0 0.3 0.3 {}
T {20 kOhm, w 0.35 l 19.13, one for each drain and source node} 400 -70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 20 0 0 {name=R7 W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -10 0 0 {name=l35 sig_type=std_logic lab=n1}
C {lab_pin.sym} 500 50 0 0 {name=l36 sig_type=std_logic lab=bias}
C {lab_pin.sym} 480 20 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 20 0 0 {name=R8 W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -10 0 0 {name=l38 sig_type=std_logic lab=n2}
C {lab_pin.sym} 600 50 0 0 {name=l39 sig_type=std_logic lab=bias}
C {lab_pin.sym} 580 20 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 20 0 0 {name=R9 W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -10 0 0 {name=l41 sig_type=std_logic lab=n3}
C {lab_pin.sym} 700 50 0 0 {name=l42 sig_type=std_logic lab=bias}
C {lab_pin.sym} 680 20 0 0 {name=l43 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 20 0 0 {name=R10 W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -10 0 0 {name=l44 sig_type=std_logic lab=n4}
C {lab_pin.sym} 800 50 0 0 {name=l45 sig_type=std_logic lab=bias}
C {lab_pin.sym} 780 20 0 0 {name=l46 sig_type=std_logic lab=vss}

T {DEEP N-WELL} -400 140 0 0 0.3 0.3 {}
T {40 kOhm to VDD: well follows the swing, tau about 40 ns.
Bodies and deep n-well are ports, because LVS has no device for the
well diodes. The top assembly carries them at the drawn areas.} -400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 320 0 0 {name=R11 W=0.35 L=39.24 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 290 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 350 0 0 {name=l48 sig_type=std_logic lab=dnw}
C {lab_pin.sym} -320 320 0 0 {name=l49 sig_type=std_logic lab=vss}

T {FEED-FORWARD CAPACITORS} 300 140 0 0 0.3 0.3 {}
T {In TX mode this off stack takes the whole ANT swing (3.3 V peak at VSWR 10), and its
resistors and bodies pull every gate toward AC ground. Sized in the VSWR 10 stress bench at
fast: drain-source across M1 and M2 to share the swing, and one capacitor from each gate
to its drain or source to hold the gate near its device's midpoint (at most 2.56 V).} 300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=C3 model=cap_mim_m3_1 W=8 L=8 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l58 sig_type=std_logic lab=n1}
C {lab_pin.sym} 400 350 0 0 {name=l59 sig_type=std_logic lab=n2}
T {128 fF} 420 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 320 0 0 {name=C4 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l60 sig_type=std_logic lab=n2}
C {lab_pin.sym} 500 350 0 0 {name=l61 sig_type=std_logic lab=n3}
T {32 fF} 520 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 320 0 0 {name=C5 model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l62 sig_type=std_logic lab=n1}
C {lab_pin.sym} 600 350 0 0 {name=l63 sig_type=std_logic lab=g1}
T {220 fF} 620 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 320 0 0 {name=C6 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l64 sig_type=std_logic lab=n2}
C {lab_pin.sym} 700 350 0 0 {name=l65 sig_type=std_logic lab=g2}
T {50 fF} 720 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=C7 model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l66 sig_type=std_logic lab=n4}
C {lab_pin.sym} 800 350 0 0 {name=l67 sig_type=std_logic lab=g3}
T {18 fF} 820 330 0 0 0.2 0.2 {}
