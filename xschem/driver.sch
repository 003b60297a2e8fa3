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
T {28 um pull-up (about 150 Ohm at slow), 12 um pull-down. The line filters divide
the stacks' RF at the line by their resistor over this output resistance, and
are sized for 180 Ohm at most.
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
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M3 L=0.15 W=28 nf=14 ad=4.62 as=5.2 pd=32.62 ps=37.2 nrd=0.0104 nrs=0.0104 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {sky130_fd_pr/nfet_01v8.sym} 400 60 0 0 {name=M4 L=0.15 W=12 nf=6 ad=1.98 as=2.56 pd=13.98 ps=18.56 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 380 -60 0 0 {name=l9 sig_type=std_logic lab=inb}
C {lab_pin.sym} 380 60 0 0 {name=l10 sig_type=std_logic lab=inb}
C {lab_pin.sym} 420 -90 0 1 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -60 0 1 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 -30 0 1 {name=l13 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 30 0 1 {name=l14 sig_type=std_logic lab=out}
C {lab_pin.sym} 420 60 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 90 0 1 {name=l16 sig_type=std_logic lab=low}
