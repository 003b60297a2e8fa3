v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 1 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 1 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 1 {name=p3 lab=low}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=sense}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=en}
T {REFERENCE} -200 -560 0 0 0.3 0.3 {}
T {Divider of eleven and two equal 250 kOhm segments under an lvt diode: about 0.42 uA,
and a tap at 2/13 of VDD less the diode drop (0.21 V at tt, 0.19 V at slow, 0.23 V at fast)} -200 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -400 0 0 {name=M0 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} -120 -400 0 0 {name=l1 sig_type=std_logic lab=pb}
C {lab_pin.sym} -80 -430 0 1 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -400 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 -370 0 1 {name=l4 sig_type=std_logic lab=pb}
C {sky130_fd_pr/res_high_po.sym} 100 -380 0 0 {name=R1 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 -410 0 0 {name=l5 sig_type=std_logic lab=pb}
C {lab_pin.sym} 100 -350 0 0 {name=l6 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 80 -380 0 0 {name=l7 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 180 -380 0 0 {name=R2 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 180 -410 0 0 {name=l8 sig_type=std_logic lab=ra1}
C {lab_pin.sym} 180 -350 0 0 {name=l9 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 160 -380 0 0 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 260 -380 0 0 {name=R3 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 260 -410 0 0 {name=l11 sig_type=std_logic lab=ra2}
C {lab_pin.sym} 260 -350 0 0 {name=l12 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 240 -380 0 0 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 340 -380 0 0 {name=R4 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 340 -410 0 0 {name=l14 sig_type=std_logic lab=ra3}
C {lab_pin.sym} 340 -350 0 0 {name=l15 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 320 -380 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 420 -380 0 0 {name=R5 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 420 -410 0 0 {name=l17 sig_type=std_logic lab=ra4}
C {lab_pin.sym} 420 -350 0 0 {name=l18 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 400 -380 0 0 {name=l19 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -380 0 0 {name=R6 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -410 0 0 {name=l20 sig_type=std_logic lab=ra5}
C {lab_pin.sym} 500 -350 0 0 {name=l21 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 480 -380 0 0 {name=l22 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 580 -380 0 0 {name=R7 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 580 -410 0 0 {name=l23 sig_type=std_logic lab=ra6}
C {lab_pin.sym} 580 -350 0 0 {name=l24 sig_type=std_logic lab=ra7}
C {lab_pin.sym} 560 -380 0 0 {name=l25 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 660 -380 0 0 {name=R8 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 660 -410 0 0 {name=l26 sig_type=std_logic lab=ra7}
C {lab_pin.sym} 660 -350 0 0 {name=l27 sig_type=std_logic lab=ra8}
C {lab_pin.sym} 640 -380 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 740 -380 0 0 {name=R9 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 740 -410 0 0 {name=l29 sig_type=std_logic lab=ra8}
C {lab_pin.sym} 740 -350 0 0 {name=l30 sig_type=std_logic lab=ra9}
C {lab_pin.sym} 720 -380 0 0 {name=l31 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 820 -380 0 0 {name=R10 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 820 -410 0 0 {name=l32 sig_type=std_logic lab=ra9}
C {lab_pin.sym} 820 -350 0 0 {name=l33 sig_type=std_logic lab=ra10}
C {lab_pin.sym} 800 -380 0 0 {name=l34 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 -380 0 0 {name=R11 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -410 0 0 {name=l35 sig_type=std_logic lab=ra10}
C {lab_pin.sym} 900 -350 0 0 {name=l36 sig_type=std_logic lab=ref}
C {lab_pin.sym} 880 -380 0 0 {name=l37 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 980 -380 0 0 {name=R12 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 980 -410 0 0 {name=l38 sig_type=std_logic lab=ref}
C {lab_pin.sym} 980 -350 0 0 {name=l39 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 960 -380 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1060 -380 0 0 {name=R13 W=0.35 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1060 -410 0 0 {name=l41 sig_type=std_logic lab=rb1}
C {lab_pin.sym} 1060 -350 0 0 {name=l42 sig_type=std_logic lab=foot}
C {lab_pin.sym} 1040 -380 0 0 {name=l43 sig_type=std_logic lab=vss}
T {Drawn as 15 equal segments in one array, a dummy at each end} 100 -320 0 0 0.2 0.2 {}
T {M0, M1 and M7 drawn as 4/1 units, each with its own source and drain,
in one row M7 M1 M7 M0 M7 M1 between dummies. Three units of M7 keep the
keep-alive near 1.7 uA: four gave 2.28 uA and 0.78 uA more supply current.
Single 8/1 and 16/1 devices, in other model bins, gave 0.65 and 1.73 uA} -100 -490 0 0 0.2 0.2 {}
T {ERROR AMPLIFIER} -200 -200 0 0 0.3 0.3 {}
T {PMOS pair, because the inputs sit at 0.2 V. The tail is twice the reference} -200 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -80 0 0 {name=M1 L=1 W=8 nf=2 ad=2.32 as=2.32 pd=17.16 ps=17.16 nrd=0.0362 nrs=0.0362 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} -20 -80 0 0 {name=l44 sig_type=std_logic lab=pb}
C {lab_pin.sym} 20 -110 0 1 {name=l45 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -80 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -50 0 1 {name=l47 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -100 40 0 0 {name=M2 L=1 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -120 40 0 0 {name=l48 sig_type=std_logic lab=ref}
C {lab_pin.sym} -80 10 0 1 {name=l49 sig_type=std_logic lab=tail}
C {lab_pin.sym} -80 40 0 1 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -80 70 0 1 {name=l51 sig_type=std_logic lab=drive}
C {sky130_fd_pr/pfet_01v8.sym} 100 40 0 0 {name=M3 L=1 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 80 40 0 0 {name=l52 sig_type=std_logic lab=sense}
C {lab_pin.sym} 120 10 0 1 {name=l53 sig_type=std_logic lab=tail}
C {lab_pin.sym} 120 40 0 1 {name=l54 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 120 70 0 1 {name=l55 sig_type=std_logic lab=mirror}
C {sky130_fd_pr/nfet_01v8.sym} 100 180 0 0 {name=M4 L=2 W=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 80 180 0 0 {name=l56 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 150 0 1 {name=l57 sig_type=std_logic lab=mirror}
C {lab_pin.sym} 120 180 0 1 {name=l58 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 210 0 1 {name=l59 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 180 0 0 {name=M5 L=2 W=1 nf=2 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} -120 180 0 0 {name=l60 sig_type=std_logic lab=mirror}
C {lab_pin.sym} -80 150 0 1 {name=l61 sig_type=std_logic lab=drive}
C {lab_pin.sym} -80 180 0 1 {name=l62 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 210 0 1 {name=l63 sig_type=std_logic lab=vss}
T {Pair as 5/1 and mirror as 0.5/2 fingers, each ABBA between dummies} -200 260 0 0 0.2 0.2 {}
T {SINK AND KEEP-ALIVE} 400 -200 0 0 0.3 0.3 {}
T {The sink takes the end nodes' charge, about 0.6 mA at the edge, with its gate near 1 V.
The keep-alive source is the only pull-up, so an undershoot recovers at its current
over the 270 pF of the bias nodes. At 0.8 uA the TX nodes settled 1.3 us late at tt} 400 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 40 0 0 {name=M6 L=0.15 W=10 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 480 40 0 0 {name=l64 sig_type=std_logic lab=drive}
C {lab_pin.sym} 520 10 0 1 {name=l65 sig_type=std_logic lab=low}
C {lab_pin.sym} 520 40 0 1 {name=l66 sig_type=std_logic lab=vss}
C {lab_pin.sym} 520 70 0 1 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 40 0 0 {name=M7 L=1 W=12 nf=3 ad=3.48 as=3.48 pd=25.74 ps=25.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X mult=1}
C {lab_pin.sym} 680 40 0 0 {name=l68 sig_type=std_logic lab=pb}
C {lab_pin.sym} 720 10 0 1 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 40 0 1 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 720 70 0 1 {name=l71 sig_type=std_logic lab=low}
T {Two 5/0.15 fingers} 480 100 0 0 0.2 0.2 {}
T {COMPENSATION} 400 140 0 0 0.3 0.3 {}
T {10 pF holds the line at RF (0.3 mA through the TX bias resistors, 6 mV).
0.4 pF and 470 kOhm across the sink: phase margin over 55 degrees at rest in every mode, extracted} 400 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 320 0 0 {name=C1 model=cap_mim_m3_1 W=70 L=70 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 290 0 0 {name=l72 sig_type=std_logic lab=low}
C {lab_pin.sym} 500 350 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 650 320 0 0 {name=R14 W=0.35 L=450 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 650 290 0 0 {name=l74 sig_type=std_logic lab=drive}
C {lab_pin.sym} 650 350 0 0 {name=l75 sig_type=std_logic lab=miller}
C {lab_pin.sym} 630 320 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 320 0 0 {name=C2 model=cap_mim_m3_1 W=14 L=14 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 290 0 0 {name=l77 sig_type=std_logic lab=low}
C {lab_pin.sym} 800 350 0 0 {name=l78 sig_type=std_logic lab=miller}
T {Drawn as one long unit of the same area} 460 380 0 0 0.2 0.2 {}
T {Drawn as two 225 um segments beside the divider} 600 410 0 0 0.2 0.2 {}
T {ENABLE} 1000 -200 0 0 0.3 0.3 {}
T {en low opens the divider at its foot and lifts pb to vdd, so M0, the tail and the
keep-alive stop, and holds the sink's gate and the line at vss. What is left is leakage:
0.18 nA at tt and 0.85 nA at slow, extracted, from a transient} 1000 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -60 0 0 {name=M8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 -60 0 0 {name=lM8g sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 -90 0 1 {name=lM8t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -60 0 1 {name=lM8b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1120 -30 0 1 {name=lM8s sig_type=std_logic lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 1100 40 0 0 {name=M9 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 40 0 0 {name=lM9g sig_type=std_logic lab=en}
C {lab_pin.sym} 1120 10 0 1 {name=lM9t sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 40 0 1 {name=lM9b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 70 0 1 {name=lM9s sig_type=std_logic lab=vss}
T {Minimum inverter. With M10 and M11, en sees five 0.42/0.15 gates,
about 7.5 fF with the cell's wiring} 1000 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 -60 0 0 {name=M10 L=0.15 W=0.84 nf=2 ad=0.2436 as=0.2436 pd=2.84 ps=2.84 nrd=0.345 nrs=0.345 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 -60 0 0 {name=lM10g sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 -90 0 1 {name=lM10t sig_type=std_logic lab=foot}
C {lab_pin.sym} 1920 -60 0 1 {name=lM10b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 -30 0 1 {name=lM10s sig_type=std_logic lab=vss}
T {Foot switch as two 0.42/0.15 fingers: 1.2 kOhm on against the 500 kOhm under ref
raises the level by 0.4 mV (one finger, 0.85 mV). Opened at the foot, the divider
floats to vdd, so ref comes back from above on wake (0.46 V at 60 ns, within 10 mV
by 0.29 us at tt and 0.38 us at slow) and the sink never holds the line under its level} 1800 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 100 0 0 {name=M11 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 100 0 0 {name=lM11g sig_type=std_logic lab=en}
C {lab_pin.sym} 1920 70 0 1 {name=lM11t sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 100 0 1 {name=lM11b sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1920 130 0 1 {name=lM11s sig_type=std_logic lab=pb}
T {Holds pb at vdd, so M0, M1 and M7 are off} 1800 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 230 0 0 {name=M12 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1080 230 0 0 {name=lM12g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1120 200 0 1 {name=lM12t sig_type=std_logic lab=drive}
C {lab_pin.sym} 1120 230 0 1 {name=lM12b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1120 260 0 1 {name=lM12s sig_type=std_logic lab=vss}
T {Sink's gate at vss in sleep. On wake the end nodes' charge lifts the line, and
the line lifts this gate through the Miller capacitor before pb and the tail are
back (within 10 mV by 0.24 us at tt and 0.33 us at slow), so the sink takes the charge without a start-up circuit.
A kick capacitor from enb to pb gained 0.05 us at slow and was left out} 1000 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 230 0 0 {name=M13 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X mult=1}
C {lab_pin.sym} 1880 230 0 0 {name=lM13g sig_type=std_logic lab=enb}
C {lab_pin.sym} 1920 200 0 1 {name=lM13t sig_type=std_logic lab=low}
C {lab_pin.sym} 1920 230 0 1 {name=lM13b sig_type=std_logic lab=vss}
C {lab_pin.sym} 1920 260 0 1 {name=lM13s sig_type=std_logic lab=vss}
T {Holds the line at vss in sleep against the leakage of the drivers'
pull-downs, and empties the 10 pF with a time constant of about 25 ns} 1800 280 0 0 0.2 0.2 {}
