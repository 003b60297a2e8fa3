v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {LINE FILTERS} -400 -560 0 0 0.5 0.5 {}
T {The on TX stack's gates push about 0.5 mA of RF into the TX gate line, and the
off RX stack feeds its gate and bias lines. A driver holding a line at a rail
has its output drain junction at zero bias, so that RF rides it forward.
Each line reaches its driver through a series resistor, with a capacitor to
vss on the line side, so the driver's drain sees the line's RF divided by
about R / 150 Ohm.} -400 -520 0 0 0.2 0.2 {}
C {ipin.sym} -380 -380 0 0 {name=p1 lab=rxb_in}
C {iopin.sym} -380 -340 0 1 {name=p2 lab=rxb}
C {ipin.sym} -380 -300 0 0 {name=p3 lab=txg_in}
C {iopin.sym} -380 -260 0 1 {name=p4 lab=txg}
C {ipin.sym} -380 -220 0 0 {name=p5 lab=rxg_in}
C {iopin.sym} -380 -180 0 1 {name=p6 lab=rxg}
C {ipin.sym} -380 -140 0 0 {name=p7 lab=shg_in}
C {iopin.sym} -380 -100 0 1 {name=p8 lab=shg}
C {iopin.sym} -380 -60 0 1 {name=p9 lab=vss}
T {GATE LINES} -100 -400 0 0 0.3 0.3 {}
T {20 kOhm, the bias resistor's segment: the line's RF reaches the driver
about 43 dB down. 1.35 pF (131 Ohm at 900 MHz) holds each gate line about
as stiff at RF as the driver alone did.} -100 -370 0 0 0.2 0.2 {}
T {RX BIAS LINE} 500 -400 0 0 0.3 0.3 {}
T {0.5 kOhm only: each kOhm here slows the RX stack's end nodes by about
0.4 us at slow, against the 5 us settling row. 3.8 pF makes up for it.} 500 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -200 0 0 {name=R1 W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -230 0 0 {name=l1 sig_type=std_logic lab=txg_in}
C {lab_pin.sym} -100 -170 0 0 {name=l2 sig_type=std_logic lab=txg}
C {lab_pin.sym} -120 -200 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -60 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -90 0 0 {name=l20 sig_type=std_logic lab=txg}
C {lab_pin.sym} -100 -30 0 0 {name=l21 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 50 -200 0 0 {name=R2 W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 50 -230 0 0 {name=l4 sig_type=std_logic lab=rxg_in}
C {lab_pin.sym} 50 -170 0 0 {name=l5 sig_type=std_logic lab=rxg}
C {lab_pin.sym} 30 -200 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 -60 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 50 -90 0 0 {name=l22 sig_type=std_logic lab=rxg}
C {lab_pin.sym} 50 -30 0 0 {name=l23 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -200 0 0 {name=R3 W=0.35 L=19.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -230 0 0 {name=l7 sig_type=std_logic lab=shg_in}
C {lab_pin.sym} 200 -170 0 0 {name=l8 sig_type=std_logic lab=shg}
C {lab_pin.sym} 180 -200 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -60 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -90 0 0 {name=l24 sig_type=std_logic lab=shg}
C {lab_pin.sym} 200 -30 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -200 0 0 {name=R4 W=1.41 L=1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -230 0 0 {name=l10 sig_type=std_logic lab=rxb_in}
C {lab_pin.sym} 500 -170 0 0 {name=l11 sig_type=std_logic lab=rxb}
C {lab_pin.sym} 480 -200 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -60 0 0 {name=C4 model=cap_mim_m3_1 W=85 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 -90 0 0 {name=l26 sig_type=std_logic lab=rxb}
C {lab_pin.sym} 500 -30 0 0 {name=l27 sig_type=std_logic lab=vss}
