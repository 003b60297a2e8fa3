v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT INVERTER} 0 -200 0 0 0.3 0.3 {}
T {minimum size, so the sequencer sees about 2 fF} 0 -170 0 0 0.2 0.2 {}
T {M3, M4: ad, as, pd and ps of the drawn fingers (layout/driver.tcl):
0.33 um between gates, 0.31 um at the outer source strips,
rather than the symbol's 0.29 um per um of width} 480 -130 0 0 0.2 0.2 {}
T {OUTPUT INVERTER} 300 -200 0 0 0.3 0.3 {}
T {about 200 Ohm each way, under 1% of the 20 kOhm bias resistors.
The pull-down returns to low: VSS on gate lines, the low bias on bias lines} 300 -170 0 0 0.2 0.2 {}
C {ipin.sym} -200 -100 0 0 {name=p1 lab=in}
C {opin.sym} -150 -60 0 0 {name=p2 lab=out}
C {iopin.sym} -200 -20 0 1 {name=p3 lab=vdd}
C {iopin.sym} -200 20 0 1 {name=p4 lab=vss}
C {iopin.sym} -200 60 0 1 {name=p5 lab=low}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=M2 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 80 -60 0 0 {name=l1 sig_type=std_logic lab=in}
C {lab_pin.sym} 80 60 0 0 {name=l2 sig_type=std_logic lab=in}
C {lab_pin.sym} 120 -90 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -60 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 -30 0 1 {name=l5 sig_type=std_logic lab=inb}
C {lab_pin.sym} 120 30 0 1 {name=l6 sig_type=std_logic lab=inb}
C {lab_pin.sym} 120 60 0 1 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 90 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M3 L=0.15 W=8 nf=4 ad=1.32 as=1.9 pd=9.32 ps=13.9 nrd=0.036 nrs=0.036 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M4 L=0.15 W=4 nf=2 ad=0.66 as=1.24 pd=4.66 ps=9.24 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 380 -60 0 0 {name=l9 sig_type=std_logic lab=inb}
C {lab_pin.sym} 380 60 0 0 {name=l10 sig_type=std_logic lab=inb}
C {lab_pin.sym} 420 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 90 0 1 {name=l16 sig_type=std_logic lab=low}
