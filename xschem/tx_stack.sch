v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {TX SERIES STACK} -400 -560 0 0 0.5 0.5 {}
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
T {920 um each, 5 um fingers: 0.8 Ohm a device at tt, 2.5 Ohm for the stack} 200 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 220 -250 0 0 {name=M1 L=0.15 W=920 nf=184 ad=133.4 as=134.85 pd=973.36 ps=983.94 nrd=0.000315 nrs=0.000315 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 240 -280 0 1 {name=l5 sig_type=std_logic lab=n1}
C {lab_pin.sym} 200 -250 0 0 {name=l6 sig_type=std_logic lab=g1}
C {lab_pin.sym} 240 -220 0 1 {name=l7 sig_type=std_logic lab=n2}
C {lab_pin.sym} 240 -250 0 1 {name=l8 sig_type=std_logic lab=b1}
C {sky130_fd_pr/nfet_01v8.sym} 420 -250 0 0 {name=M2 L=0.15 W=920 nf=184 ad=133.4 as=134.85 pd=973.36 ps=983.94 nrd=0.000315 nrs=0.000315 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 440 -280 0 1 {name=l9 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 -250 0 0 {name=l10 sig_type=std_logic lab=g2}
C {lab_pin.sym} 440 -220 0 1 {name=l11 sig_type=std_logic lab=n3}
C {lab_pin.sym} 440 -250 0 1 {name=l12 sig_type=std_logic lab=b2}
C {sky130_fd_pr/nfet_01v8.sym} 620 -250 0 0 {name=M3 L=0.15 W=920 nf=184 ad=133.4 as=134.85 pd=973.36 ps=983.94 nrd=0.000315 nrs=0.000315 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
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
T {10 kOhm to VDD: well follows the swing, tau about 15 ns with C9.
40 kOhm left the well's mean 0.25 V under VDD after 120 ns at full
swing, and the well diode of b1 forward at 1.62 V, ff, res and cap
high; 10 kOhm costs 66 uW of the 25 mW at a 1.15 V well swing.
Bodies and deep n-well are ports, because LVS has no device for the
well diodes. The top assembly carries them at the drawn areas.} -400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -300 320 0 0 {name=R11 W=0.35 L=9.08 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -300 290 0 0 {name=l47 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -300 350 0 0 {name=l48 sig_type=std_logic lab=dnw}
C {lab_pin.sym} -320 320 0 0 {name=l49 sig_type=std_logic lab=vss}
T {450 fF to VSS: the well follows the bodies by about half the swing
rather than 0.68, so neither its substrate junction nor the p-well
junctions go forward below 20 dBm delivered at slow} -400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 320 0 0 {name=C9 model=cap_mim_m3_1 W=15 L=15 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 290 0 0 {name=l70 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 350 0 0 {name=l71 sig_type=std_logic lab=dnw}

T {BODY BOOTSTRAP} 300 140 0 0 0.3 0.3 {}
T {3 pF from each body to its drain and source, so the body of the on stack
tracks the 1.8 V peak swing within 2% and no junction goes forward by 0.1 V.
At 2 pF the fast corner came to 0.078 V forward, too close to the row} 300 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 320 0 0 {name=C3 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 290 0 0 {name=l58 sig_type=std_logic lab=b1}
C {lab_pin.sym} 400 350 0 0 {name=l59 sig_type=std_logic lab=n1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 320 0 0 {name=C4 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l60 sig_type=std_logic lab=b1}
C {lab_pin.sym} 500 350 0 0 {name=l61 sig_type=std_logic lab=n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 320 0 0 {name=C5 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 290 0 0 {name=l62 sig_type=std_logic lab=b2}
C {lab_pin.sym} 600 350 0 0 {name=l63 sig_type=std_logic lab=n2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 320 0 0 {name=C6 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 290 0 0 {name=l64 sig_type=std_logic lab=b2}
C {lab_pin.sym} 700 350 0 0 {name=l65 sig_type=std_logic lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=C7 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l66 sig_type=std_logic lab=b3}
C {lab_pin.sym} 800 350 0 0 {name=l67 sig_type=std_logic lab=n3}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 320 0 0 {name=C8 model=cap_mim_m3_1 W=38.7 L=38.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 290 0 0 {name=l68 sig_type=std_logic lab=b3}
C {lab_pin.sym} 900 350 0 0 {name=l69 sig_type=std_logic lab=n4}
