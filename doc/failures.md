# Design failures

Each failure met while building the switch, with its cause and fix. Figures are
schematic figures from the runs named.

## RX loss of 9.3 dB in the first rx run

The first `signoff sim signoff/antsw.toml rx --corner tt` gave 9.33 dB. The
stack devices had been entered with nrd = nrs = 0.058, the squares of one 5 um
finger's drain, but BSIM4 applies nrd to the whole device, so each device
gained about 14 Ohm of series diffusion resistance. We now give nrd and nrs as
0.29 / W, as the kit's symbols do, and the same run gives 1.20 dB.

## On-stack junctions forward by 0.2 V

The first TX transient was an exploration deck, not the tx bench: the three
stacks with ideal gate and bias sources, no drivers, no wiring estimates and no
bootstrap, at tt with 15.4 dBm available. It showed the TX bodies tracking the drain swing at 91%, so the body to drain
junctions went 0.20 V forward against the 0.1 V row. The p-well to deep n-well
diodes and the 10 kOhm body resistors pull the bodies toward AC ground. Body
bootstrap capacitors of 2 pF from each body to its drain and source raised the
tracking to 98%, and the tx bench gave 0.026 V at tt, 0.031 V at slow and
0.078 V at fast. The fast figure was too close to the row for mismatch and
extraction, so the capacitors are now 3 pF: 0.022 V at tt, 0.031 V at slow and
0.042 V at fast, for 0.03 dB more TX loss at tt and slow.

## Gate-to-drain stress of 3.0 V in the off RX stack

An exploration deck like the one above, at VSWR 3, phase 0 and 1.98 V, gave
1.59 V drain-source and 3.03 V gate-to-drain on the ANT-side RX device at tt,
against 1.4 V and 2.6 V. It ran phase 0 only. The resistors to AC ground draw more current than the stack's
capacitive divider, so the ANT-side device takes most of the swing. Feed-forward
capacitors (100 fF and 60 fF drain-source on M1 and M2, 160 fF drain-gate on M1)
brought the stress bench, over all four phases and with the 2 pF bootstrap of
that time, to 1.01 V and 2.51 V at tt, 0.995 V and 2.51 V at slow, and 1.02 V
and 2.50 V at fast.

## Forward-bias figure from a redirect in the control language

In ngspice's control language `>` after `let` is an output redirect, so a first
draft that wrote `let flag = v(b) > 0.5` sent the vector to a file named 0.5 and
kept the raw voltage. The benches now use `gt`, `lt`, `ge` and `le` throughout.

## Sequencer missed RX in the idle bench at tt

With a kit clock buffer added in front of the synthesised sequencer (the
netlist has no clock tree, and the buffer's current belongs in idd), the idle
bench at tt never reached RX: rx_gate stayed at 0 V after the change at 12 us,
while the same bench passed at slow and a run of the sequencer alone passed at
tt. The synchronisers ran on the free clock's rising edge and fed flops behind
the clock gate, whose clock arrives one gate delay later. That is a hold race of
a few hundred picoseconds, so the outcome depended on the corner and on the
simulator's steps. We moved the synchronisers and the reset synchroniser to the falling edge, so
their outputs change half a cycle away from the gated clock (the input-to-bias
latency grows by half a cycle, still inside 5 cycles). The bench still failed
at tt. Saving the flops' outputs showed gated flops flipping at a rising clock
edge while the clock gate was shut, in a run of the sequencer alone with gear
integration too. The kit's cell netlists give no junction areas, so the latch
nodes hold almost no charge and a clock edge coupled into them flips them. The
configuration now simulates the sequencer's kit cells from their extracted
layouts (parasitics "c"), which carry junction areas and wiring capacitance.
The idle bench then reaches every mode and gives 6.21 uA at tt, against
1.85 uA from the bare cell netlists and no clock buffer.

## Resistor marker lost in the second stack of one Magic run

The first layout script drew all three stacks in one Magic session. The RX and
shunt stacks then extracted their resistors as res_generic_po and failed LVS,
because writing the same kit resistor cell into a second GDS dropped its marker
layer. The Makefile now runs Magic once for each stack.

## Via enclosure at the resistor stubs

The first DRC pass of the drawn stacks failed via.5a at the stubs where the
resistors meet the bias and gate buses. Wider metal1 around each via, and the
deep n-well resistor's stub drawn towards its bus, cleared it in both KLayout's
deck and Magic's full rules.

## Plate capacitance read as on-resistance

The first stack_ron bench drove one port and read the real part of the port
impedance, so the capacitor plates' capacitance to ground appeared as series
resistance (the TX stack read 4.84 Ohm at slow). The bench now takes the real
part of -1/Y21 from one run driven from each port, and reads 3.92 Ohm at slow.

## Extracted stacks without diffusion resistance

Magic's extraction carries no source and drain diffusion resistance, which the
kit's model takes from nrd and nrs. The every-finger netlist read about 15%
less on-resistance than the schematic. The finger merge (layout/merge_fingers.py)
sets nrd and nrs to 0.29 um over the merged width, as the kit's symbol does, and
the extracted and schematic stacks then agree within 0.03 Ohm at tt and slow.

## Junction figures set by the p-well diode's series resistance

The first steady-state tx bench (116 to 120 ns, 4 ps, 2 ps in the window) gave
on_forward_v of 0.010 V, and 0.110 V with half the step, on the schematic
stacks at tt. The kit's pw2dn card has rs = 900 Ohm per square metre, which
ngspice divides by the area given in square microns, leaving about 1 pOhm in
series with each diode. The solver then cut its step to femtoseconds at every
RF peak (147,674 iterations for 3 ns against 2,043 without the resistance), and
the body levels carried numerical noise. A tx run took about 10 minutes of CPU
and one stress phase over 45. No solver option helped. The top assembly now
uses the kit's sky130_fd_pr__model__parasitic__diode_pw2dn_noresistor card,
included from the kit, with its area and perimeter capacitance tied to the
corner's sw_pw_dnw_cj so it matches the combined card except for rs. A tx run
then takes 28 s, and `make convergence` moves every junction figure by under
2 mV.

## RX fault hidden by the drawn stack

The planted RX fault relabelled a gate resistor in xschem/rx_stack.sch. Once
the RX stack was drawn, the benches simulate its extraction, so the schematic
slip no longer reached any bench. The fault now miswires the RX gate driver in
the top assembly, which stays schematic, and the rx bench at tt gave 24.6 dB.

## Low bias level: three attempts

The TX series and shunt stacks needed their drains and sources held above
their bodies in TX mode. The figures below are from exploration decks on the
schematic stacks, before the noresistor well diodes.

- Attempt 1 was a divider reference, a PMOS-input error amplifier and an NMOS
  sink, with a 20 kOhm and 16 pF network on the line and no capacitor directly
  on it. Settling and phase margin (79 to 87 degrees) were fine, but at full TX
  drive about 0.3 mA of RF through the TX bias resistors met the 20 kOhm and
  the line swung from -0.40 to +0.79 V, forward-biasing the sink's and the
  drivers' junctions. A plain pfet_01v8 diode in the reference also gave only
  0.12 V. We put 10 pF directly on the line and moved to an lvt diode.
- Attempt 2 kept the 10 pF and tried three compensations. A low-gain fast
  amplifier let the line drift with load (0.176 to 0.159 V) and TX nodes
  settled at 4.50 us at slow. Lag compensation lost its phase margin at 50 uA.
  Miller compensation of 0.8 pF with 0.8 uA of keep-alive current let the line
  undershoot to 0.191 V and recover only at the keep-alive current over about
  270 pF of bias nodes, so TX and shunt nodes settled 4.65 us after the bias
  edge at tt.
- Attempt 3, the design now in xschem/lowbias.sch, uses 0.4 pF of Miller
  compensation and 1.7 uA of keep-alive current. The chip bench gave settle of
  3.73, 4.56 and 2.95 us at tt, slow and fast, and the idle bench 9.02 uA at
  tt, all on the schematic stacks.

## Convergence of the RF benches

`make convergence` reruns the tx bench at tt with half the step, a tenfold
tighter reltol and a window 120 ns later, and prints each figure beside the
bench's own. The run recorded here is on the extracted stacks with merged
fingers, the noresistor well diodes and the low bias, and took 58 s of wall
time on four cores.

| Run | IL (dB) | HD3 (dBc) | Isolation (dB) | off_margin_v | junction_margin_v | CPU (s) |
|---|---|---|---|---|---|---|
| bench: 116 to 120 ns, 4 ps, 2 ps in the window, reltol 1e-3 | 0.7294 | -70.98 | 44.272 | 1.1643 | 0.16433 | 28 |
| half step: 2 ps, 1 ps in the window | 0.7294 | -70.97 | 44.272 | 1.1641 | 0.16430 | 38 |
| reltol 1e-4 | 0.7294 | -71.02 | 44.272 | 1.1660 | 0.16437 | 25 |
| late window: 236 to 240 ns | 0.7296 | -70.96 | 44.272 | 1.1641 | 0.16406 | 33 |

The same target on the final design (TX well capacitor, 15 nH inductor), 62 s
of wall time on three cores:

| Run | il_db | hd3_dbc | iso_db | off_margin_v | on_forward_v | junction_margin_v | CPU s |
|---|---|---|---|---|---|---|---|
| bench: 116 to 120 ns, 4 ps, 2 ps in the window, reltol 1e-3 | 0.6668 | -77.44 | 44.209 | 1.1602 | -0.15241 | 0.15241 | 28 |
| half step: 2 ps, 1 ps in the window | 0.6667 (-0.0001) | -77.418 (+0.0220) | 44.209 (+0.0000) | 1.1601 (-0.0001) | -0.15232 (+0.0001) | 0.15232 (-0.0001) | 39 |
| reltol 1e-4 | 0.6668 (+0.0000) | -77.489 (-0.0490) | 44.209 (+0.0000) | 1.1622 (+0.0020) | -0.15266 (-0.0003) | 0.15266 (+0.0003) | 26 |
| late window: 236 to 240 ns | 0.6669 (+0.0001) | -77.42 (+0.0200) | 44.209 (+0.0000) | 1.1601 (-0.0001) | -0.15209 (+0.0003) | 0.15209 (-0.0003) | 37 |

Every shift is within the bounds we hold (IL 0.01 dB, HD3 3 dB, junction
figures 5 mV). The same target on the schematic stacks with the kit's pw2dn
card had moved on_forward_v by 0.100 V with half the step, which is the
failure noted above.

On the drawn macro, with the RX stack's gate capacitors, the same target at
reltol 1e-4 moved junction_margin_v by +6.5 mV, off_margin_v by +33 mV and
HD2 by 0.17 dB, past those bounds, by the numerical drift of the deep n-wells
found at VSWR 10 (below). The tx bench now runs at reltol 1e-5, like the
stress benches, and the target compares it with 1e-6 (133 s of wall time on
four cores):

| Run | il_db | hd3_dbc | hd2_dbm | iso_db | off_margin_v | junction_margin_v | CPU s |
|---|---|---|---|---|---|---|---|
| bench: 116 to 120 ns, 4 ps, 2 ps in the window, reltol 1e-5 | 0.6726 | -77.219 | -49.24 | 44.093 | 1.1496 | 0.15294 | 51 |
| half step: 2 ps, 1 ps in the window | 0.6725 (-0.0001) | -77.198 (+0.0210) | -49.242 (-0.0020) | 44.093 (+0.0000) | 1.1494 (-0.0002) | 0.15295 (+0.0000) | 87 |
| reltol 1e-6 | 0.6726 (+0.0000) | -77.187 (+0.0320) | -49.246 (-0.0060) | 44.093 (+0.0000) | 1.1499 (+0.0003) | 0.15299 (+0.0000) | 51 |
| late window: 236 to 240 ns | 0.6727 (+0.0001) | -77.212 (+0.0070) | -49.237 (+0.0030) | 44.093 (+0.0000) | 1.1495 (-0.0001) | 0.15253 (-0.0004) | 83 |

The chip bench keeps its 12-period bursts, because
its TX loss at tt agreed with the tx bench's steady state within 0.002 dB on
the schematic stacks; the extracted figures are compared in the README.

With the line filters and the driver junctions in the bench, the same target
took 256 s of wall time on four cores of a machine on which the bench itself
took 134 s of CPU against the 51 s above. driver_margin_v moved by at most
3 uV, and every other figure stayed within the bounds above:

| Run | il_db | hd3_dbc | hd2_dbm | harmonic_dbm | iso_db | off_margin_v | on_forward_v | junction_margin_v | driver_margin_v | CPU s |
|---|---|---|---|---|---|---|---|---|---|---|
| bench: 116 to 120 ns, 4 ps, 2 ps in the window, reltol 1e-5 | 0.6753 | -77.192 | -49.259 | -49.259 | 44.132 | 1.1478 | -0.15271 | 0.15271 | -0.0015153 | 134 |
| half step: 2 ps, 1 ps in the window | 0.6751 (-0.0002) | -77.177 (+0.0150) | -49.245 (+0.0140) | -49.245 (+0.0140) | 44.132 (+0.0000) | 1.1459 (-0.0019) | -0.15206 (+0.0007) | 0.15206 (-0.0007) | -0.0015128 (+0.0000) | 223 |
| reltol 1e-6 | 0.6752 (-0.0001) | -77.194 (-0.0020) | -49.273 (-0.0140) | -49.273 (-0.0140) | 44.133 (+0.0010) | 1.1503 (+0.0025) | -0.15308 (-0.0004) | 0.15308 (+0.0004) | -0.001517 (-0.0000) | 139 |
| late window: 236 to 240 ns | 0.6752 (-0.0001) | -77.19 (+0.0020) | -49.254 (+0.0050) | -49.254 (+0.0050) | 44.133 (+0.0010) | 1.1476 (-0.0002) | -0.15226 (+0.0005) | 0.15226 (-0.0005) | -0.0015148 (+0.0000) | 233 |

## Stale MIM units under a redrawn capacitor

While the RX feed-forward fault was being planted, a copy of the project with
a built tree was given a smaller drain-gate capacitor, and the extraction still
showed the old 79.7 um^2 plate. Magic's `load` reads a cell from disk when a
file of that name exists, so the new unit was drawn on top of the stale one left
in build/layout by the earlier build. A clean build never met it. The layout
rule now deletes the stack's .mag files before each Magic run.

## Power limit set by the TX stack's deep n-well

The first transistor power sweep (`make power-sweep`, extracted stacks) put
the first forward junction at 18.62 dBm delivered at tt and 17.50 dBm at slow,
short of the 20 dBm of the P0.1dB stretch row. The loss had grown by only
0.006 dB at tt and 0.011 dB at slow there, so the junction set the limit. The
junction was not in the off RX stack, which still had 0.81 V of reverse bias
at tt. It was the TX stack's deep n-well to substrate junction. The on TX
stack's bodies follow the full swing, and the deep n-well followed them by
about 0.68 through the p-well diodes, so on the negative peaks it fell below
the substrate. At tt every run from 20.66 dBm available stopped with
'timestep too small'. A likely cause is the kit's ps2dn card, whose series
resistance ngspice scales to almost nothing as it did for pw2dn, but we did
not try another card for it. At slow the runs went on to 23.84 dBm delivered
with that junction clamped about 0.46 V forward. We made three attempts.

- Attempt 1 was the lever of Integrated Antenna Switch for NB-IoT, section
  5.3, a capacitor from drain to body on the off RX stack's ANT-side device.
  We added 200 fF (a 10 um MIM) from n1 to b1 to the extracted RX netlist and
  ran tx at 19.66 dBm available at tt. RX n1 to b1 went from 0.89 to 1.18 V of
  reverse bias, but b1 now swung against the RX deep n-well, which fell from
  0.77 to 0.57 V, and the loss rose by 0.006 dB. The TX deep n-well junction
  stayed at 0.071 V forward, so the limit did not move. We did not draw it.
- Attempt 2 sized a MIM from the TX deep n-well to AC ground (VDD in these
  exploration decks) in a copy of the top assembly. It lowers the well's
  tracking, which trades the well to substrate junction against the p-well
  to well junctions. The best split is where the two meet.

| MIM side (um) | Corner | Delivered (dBm) | dnw to substrate (V) | dnw to b1 (V) | TX n1 to b1 (V) | IL (dB) |
|---|---|---|---|---|---|---|
| none | tt | 19.00 | -0.071 | 0.931 | 0.134 | 0.6627 |
| 12 | tt | 18.99 | 0.313 | 0.537 | 0.123 | 0.6660 |
| 15 | tt | 18.99 | 0.470 | 0.385 | 0.118 | 0.6680 |
| 12 | tt | 19.99 | 0.143 | 0.391 | 0.112 | 0.6686 |
| 15 | tt | 19.99 | 0.315 | 0.224 | 0.107 | 0.6705 |
| 12 | slow | 19.97 | -0.077 | 0.226 | 0.067 | 0.7834 |
| 14 | slow | 19.96 | 0.027 | 0.122 | 0.064 | 0.7852 |
| 16 | slow | 19.96 | 0.134 | 0.019 | 0.060 | 0.7873 |

- Attempt 3 is the design now. C9 in xschem/tx_stack.sch is a 15 um MIM
  (about 450 fF) from the deep n-well to VSS, the substrate's own potential,
  drawn above the well resistor in layout/stacks.tcl. The stack keeps its
  area (71,073 um^2), and `signoff run signoff/tx_stack.toml` passed DRC, LVS
  and its R_on row. The sweep now gives 21.22 dBm delivered at tt and
  20.32 dBm at slow, both set by the TX stack's b1 to deep n-well junction.
  At slow the well to substrate junction reaches zero at almost the same
  power (0.001 V forward at 20.37 dBm delivered, where b1 to the well is
  0.009 V forward), so 15 um is close to the best split there. The on-stack
  n1 to b1 junction keeps 0.055 V at that point.

The change costs 0.005 dB of TX loss at tt and 0.011 V of the on-stack
junction margin, because the p-well diodes now load the bootstrapped bodies
against a steadier well. It adds 0.13 pF at ANT (2.051 pF against 1.920 pF
in the match bench at tt), so the inductor that resonates ANT is now 15.2 nH
rather than 16.3 nH. With 16 nH still in place, the ANT return loss in TX
mode was 25.6 dB against 26.7 dB before (the inductor was retuned next, see
below). The
rows that the stack moves, after the change (extracted stacks, drivers and low
bias as schematic):

| Figure | tt before | tt | slow | fast |
|---|---|---|---|---|
| tx.il_db | 0.657 | 0.662 | 0.761 | 0.596 |
| tx.hd3_dbc | -73.3 | -77.0 | -72.9 | -81.1 |
| tx.junction_margin_v | 0.163 | 0.152 | 0.119 | 0.187 |
| tx.off_margin_v | 1.159 | 1.1599 | 1.0093 | 1.3065 |
| rx.il_db | 1.0943 | 1.0815 | 1.2446 | 0.9451 |
| stress.vds_v | 0.966 | 0.966 | 0.965 | 0.968 |
| stress.vgate_v | 2.487 | 2.487 | 2.470 | 2.504 |
| stress.junction_margin_v | 0.189 | 0.175 | 0.173 | 0.179 |
| chip.settle_us | 3.93 | 3.93 | 4.77 | 3.12 |
| chip.tx_il_db | 0.658 | 0.663 | 0.762 | 0.597 |

## Junction forward at VSWR 3 and the lowest supply

A stress run outside the locked conditions, `signoff sim signoff/antsw.toml
stress --corner slow --at vdd=1.62` before the TX well capacitor, gave a
junction 0.0895 V forward (vds 0.970 V, vgate 2.109 V). The stress rows of the
specification hold at 1.98 V only, but every junction must stay reverse-biased
over the whole supply range. The model's linear estimate pointed at the TX deep
n-well to substrate junction near 0 degrees, the junction that also set the
power limit. With the 450 fF capacitor from the TX deep n-well to VSS the same
run gave 0.115 V of reverse bias. The case is now the row
junctions_vswr_low_supply (VSWR 3, four phases, 1.62 V, every corner).

## Inductor off resonance after the TX well capacitor

The TX well capacitor raised the capacitance at ANT from 1.92 to 2.05 pF at tt
(match bench), so 16 nH sat 0.8 nH above resonance. spice/match.spice now
holds 15 nH, the nearest standard value to the 15.2 nH that the match bench
computes.

## Model clipped every received signal

Once the model's power limit took in the on stacks as well as the off series
stacks, the tone bench printed a limit of 0 V in RX mode, because the on RX
stack rests with its junctions at zero bias. A model in RX mode would then
have clipped ANT to zero. The limit takes in the on stacks in TX mode only,
where the PA's swing is, and the off series stacks in every mode.

## Stock flow of the sequencer

- Clock tree synthesis stopped with ODB-0370 when the kit's clock gate was
  marked dont_touch, because the tree builder could not buffer at its clock
  pin. The gate is no longer dont_touch. Its other sizes are in
  DONT_USE_CELLS, so the resizer keeps dlclkp_1, and the figure script fails
  if the final netlist lacks it.
- The final report stage stopped on report_timing_derate, which this OpenROAD
  does not have. The figure script reads the derate lines of 6_final.sdc
  instead.
- A 0.2 ns clock uncertainty on hold as well as setup made the flow insert six
  hold delay cells on the synchronisers. Hold now has 0.05 ns.

## Driver output resistance

The first drawn driver had the schematic's 8 um pull-up and 4 um pull-down,
whose note gave about 200 Ohm each way. Its own bench (driver_rout) measured a
pull-up of 431, 547 and 353 Ohm at tt, slow and fast on the extracted cell, and
493 Ohm at tt on the schematic. At 14 dBm the on TX stack's three 10 kOhm gate
resistors carry up to 0.53 mA of RF into the TX gate driver (tx bench, fast),
which pushed the gate line 0.19 V above vdd at tt, so the driver's PMOS drain
junction went forward by that much. Held to the 0.1 V that on_forward allows
the stacks, the driver must stay under 180 Ohm. The output stage is now 28 um
up and 12 um down, 123, 156 and 101 Ohm at tt, slow and fast (driver.toml), and
158 Ohm at the worst crossing (ss, -20 C).

## Low bias currents moved with the drawn fingers

M1 (8/1) and M7 (16/1) were single fingers in the schematic, which fall in other
model size ranges than the 4/1 reference M0, so at tt they carried 0.65 and
1.73 uA against M0's 0.43 uA. Drawn as 4/1 units, they mirror it as drawn: 0.88
and 2.28 uA. The tail is now the twice-the-reference that its note asks for,
but the keep-alive had been sized at about 1.7 uA, and the extra 0.55 uA raised
the idle bench at tt to 9.80 uA against 10 uA. M7 is now three 4/1 units, and
the idle bench gives 9.21 uA at tt with the drawn low bias, drivers and routed
sequencer.

A MIM unit made after another had been placed drew the rest of the low bias
into that unit, because Magic names a placed unit as the current cell. Both
units are now made before anything is placed.

## Clock tree of the routed sequencer

The stock flow built eleven clkbuf_8 into the sequencer's clock tree, five of
them on the free-running clock, which the idle current cannot afford (each
10 fF at 26 MHz costs 0.47 uA). The tree builder now takes the gated clock
alone, and flow/post_cts.tcl puts one clkbuf_1 on the free clock's seven sinks.
On the way:

- The first hook passed its list of clock buffers to remove_buffers as one
  argument. That command found no buffer of that name and removed all 14 in the
  design, port buffers too, without an error, and the flow still passed. Each
  name is now passed on its own.
- The pin constraints read IO_PLACER_V, which the floorplan step erases before
  it runs them. flow/config.mk passes the layer on as ANTSW_PIN_LAYER.
- insert_buffer without -buffer_name crashed OpenROAD. The hook names the
  buffer and its net.

## Sequencer in the macro

- The flow's port buffers were clkdlybuf4s15_1, whose layout Magic's full DRC
  refuses (licon.8a, twice in each of the ten cells). The family is now in
  DONT_USE_CELLS and the ports take buf_1.
- LVS found the sequencer's whole VPWR net open. The via4 to its met5 strap was
  drawn at 0.8 um, the size of one cut, but Magic draws a contact with its
  surround and wrote no cut under 1.18 um. It is now 1.2 um.
- LVS found every sequencer output open, and both decks found met2 spacing
  errors at the pins. The flow draws its pins on the pin purpose only, which is
  not metal to Magic, and its own wire starts 0.49 um inside the die. Each
  macro wire now runs through the pin into that wire, 0.14 um wide.
- LVS then found tx_gate and tx_bias shorted: the tx_gate pin lay on the same
  metal2 column as the second driver's input wire. The sequencer's position is
  now chosen so that no output pin lines up with a driver input.
- The first placement procedure placed each cell at the origin to read its
  box, and its select left the copy in place, so a low bias and a driver sat
  under the TX stack. A cell is now placed once, from its own box turned to the
  orientation.

## Capacitance at ANT after the macro

With the drivers and the low bias extracted and the macro's straps in the top
assembly (64.7 fF at ANT), the match bench read 2.156 pF at ANT in TX mode at
tt, 0.106 pF more than the 2.05 pF that set the inductor, and a resonance at
14.5 nH. The nearest standard (E24) value is still 15 nH, which stays. At tt
14 nH would raise the worst return loss from 16.5 to 17.4 dB and cost 0.007 dB
of TX loss (match bench at 14, 14.5 and 15 nH).

## TX deep n-well at a crossing, all leaves extracted

The crossing run of the stress bench at 1.62 V with ff devices, res and cap
high and -20 C gave a junction margin of -0.025 V (worst mismatch sample
-0.036 V) with the drivers and the low bias drawn, against 0.131 V in the same
case before. A copy of the deck that printed each junction's least reverse bias
at the 0 degree phase named the TX deep n-well over b1: b1 peaked at 2.58 V
while the well swung from 0.27 to 2.57 V around a mean of 1.37 V, 0.25 V under
VDD. The well's 40 kOhm to VDD and about 1.5 pF (res and cap high) give it
about 60 ns, half the bench's window, so its mean had not come back from the
charge that the swing moves through its junction capacitances. Cause: the well
resistor was sized for noise and area, not for recovery under the full swing.
Fix: 10 kOhm (the gate resistor's 9.08 um segment), 15 ns; the mean came to
1.55 V and the margin to 0.121 V (0.111 V worst mismatch sample). 5 kOhm moved
the least margin no further (another junction then limits), and 20 kOhm gave
0.072 V. The 10 kOhm costs about 66 uW of the 25 mW at the well's 1.15 V swing.
The first drawing of the shorter resistor shorted VDD to the well, because its
far end then landed on the VDD pad; the resistor's far end now stays where it
was and the pad runs from the bus.

## Low bias enable

The enable was first tried on a schematic copy of the low bias in a wake
transient of the top assembly (every stack node at VDD, en rising, the first
bias edge 60 ns later). A foot switch under the divider, a pull-up on pb and
pull-downs on the sink's gate and on the line settled every wake at tt, slow
and fast without a start-up circuit or a restart current: at slow the last
stack node of the TX wake came within 10 mV at 2.96 us after en, and the line
at 1.05 us. Opening the divider at its foot rather than at pb was chosen so
that ref comes back from above. From below, the sink would hold the line under
its level while the end nodes discharge into it, and only the keep-alive
could lift it back. On the drawn block:

- One 0.42/0.15 finger as the foot switch left 1.0 mV across it and raised the
  level by 0.85 mV at tt (206.21 to 207.06 mV in lowbias_loop). The switch is
  now two fingers, and the level is 206.64, 184.05 and 231.36 mV, 0.4 to
  0.5 mV over the old one.
- The sink's gate gained 2.4 fF of wiring (18.6 to 21.0 fF), most of it the
  track to the pull-down, which passes over the sink. The phase margins fell
  by 0.2 to 0.8 degrees: lowbias_loop 64.0, 55.6 and 57.7 degrees,
  lowbias_lumped_stability 64.0, 51.5 and 57.7 degrees.
- A kick capacitor of about 72 fF from enb to pb, tried on the schematic at
  slow, brings pb down with en and moved the TX wake's last node from 2.96 to
  2.91 us and the RX wake's line from 2.82 to 2.57 us. The gain was small, and the
  capacitor also pushes pb 0.25 V over VDD at each entry into sleep (2.05 V
  at tt), so it was left out.

## Stale ready around the synchroniser

The rewritten sequencer set ready = ready_q and the raw pins decoding to the
mode held. Two cases of the new seq bench failed on it (173 failed checks of the
final bench on that RTL):

- A tx_en or rx_en pulse over two falling edges is confirmed by the filter,
  but its pin is back before the mode change is made. ready came back with
  the pin, the PA of the random traffic started on it, and ready fell again
  when the sequencer left the mode two cycles later.
- At every mode change the held mode moves to the one that the pins ask for
  on the same gated edge that clears ready_q. The RTL run showed a pulse of
  zero width on ready, which the monitor for a ready fall with no pin caught;
  in gates it is a race between two flops.

ready now also needs the second synchroniser stage to decode to the mode
held, and ready_q is cleared on the gated edge after a sample of another mode
reaches that stage, one edge before the filter can take it, and restored when
the filter rejects the sample. The first stage stays out of ready because it
may be metastable, so a one-sample glitch that has already ended takes ready
down a second time for up to two cycles. The low_en and ready outputs then
failed the flow's setup check by 16.5 ns, because both follow the pins and
the SDC gave every output a half-cycle output delay on top of the inputs'
4 ns bound. They now have a 4 ns bound from every start point and no output
delay.

## Model levels jumped after a quiet spell

With the PA bench's probe model, TX read 0.55 dB of loss, less than its
settled 0.663 dB, in a period where every line was off and every level was
already at its final value. advance_levels moved each level toward the goal
of the lines as they were at that moment, over the whole time since the last
update. After a settled spell that was microseconds, so the first line change
after it switched every level at once. Each level now moves toward the goal
that its line set at the last update, the goals are then taken from the
lines, and a line change is taken when it happens rather than at the next
5 ns step. The tone bench, which holds its lines from time zero, gave
identical records before and after.

## Wake count of 640 cycles

The first plan for the wearable's modes held the series stacks off after reset
and after sleep for a wake count of 640 cycles (about 25 us), sized from the
low bias's start-up of 12.6 to 18.3 us with margin, and raised ready 128
cycles after the first bias edge. On the RTL it worked: the chip bench through
d_cosim gave settle 3.79 us, ready_margin 1259 ns and wake_junctions 0.152 V
at tt. The idle bench, which simulates the routed sequencer as transistors at
about 2 s of one core a clock cycle, had to run through the wake to reach TX
and RX, and did not finish within signoff's 30 minute time-out at tt, even as
a 27 us run with the wake clocked at 52 MHz. The count also held every wake's
first bias edge back by 25 us, so settle, timed from the input, would have
failed on every wake. It was dropped. Reset and sleep now leave every stack
off with its drains and sources at VDD, so leaving them is an ordinary mode
change whose first bias edge discharges the stack's nodes into the low bias
line, and the low bias is enabled in reset so that it is running at that
edge. The wakes now settle in 1.4 to 3.1 us (chip bench, tt to slow).

## Chip bench started outside reset

The first run of the rewritten chip bench released rst_n at 0.2 us, as the old
bench did. Its operating point is taken before d_cosim has evaluated the RTL,
so every sequencer output starts at 0 V: every bias line low and every gate
off, rather than the reset state. The stack nodes were still charging toward
VDD when the sequencer left reset, and the figure for leaving reset into
isolate (segment 0) measured that charging, not a real release. rst_n is now
held for 5 us, so every node is within 10 mV of its reset level before the
release, and the rest of the bench is shifted by 5 us.

## Idle run at the edge of its budget

The first idle run in TX (tt, the deck stepping at most 1 ns and running to
6.3 us) took 590 s of one core against the 600 s budget: 10,760 time points,
about 3.6 s a clock cycle while the ready count runs, because the gated flops
then take every edge. The sequencer alone (the same deck without the switch)
took 504 s, so its cells set the cost. Three ways to cheapen a cycle were
tried on scratch copies of the TX run:

- reltol 3e-3: 516 s, and the gated clock was still running at the end of the
  run. The count had not ended where it should, so the window never opened.
- trtol 20 for the default 7: 439 s, and the same miscount (ready never rose,
  the gated clock still running at 5.47 us).
- A step limit of 5 ns: 423 s, 8.683 uA against 8.646 uA with 1 ns, with the
  count ending where it should.

The idle deck now steps at most 5 ns and stops at 5.85 us, 0.1 us after its
window closes. The looser tolerances are not used: a setting under which the
kit's cells miscount gives a current of some other circuit.

## Off RX gate stress at VSWR 10

The first run of the VSWR 10 stress bench on the drawn macro (fast, 1.98 V,
0 degrees, reltol 1e-3 at the time) put 2.630 V between the ANT-side gate and
drain of the off RX stack (g1 to n1), against 2.6 V. The three devices took
1.19, 0.99 and 1.09 V drain-source, and every gate sat off its device's
midpoint: g1-n1 2.630 V against g1-n2 2.542 V, g2-n2 2.583 V against g2-n3
2.375 V, g3-n4 2.562 V against g3-n3 2.491 V. The gates couple to their bodies
and through their resistors to AC ground, and only M1 had a gate capacitor.

We tried the sizes on scratch copies of that run, with the extracted stack's
capacitors changed in its netlist:

- n1-g1 from 160 to 220 fF alone centred g1 (2.566 and 2.585 V), but g2-n2
  stayed at 2.588 V, 12 mV under the limit.
- n1-n2 from 100 to 145 fF with n2-n3 from 60 to 41 fF evened the drain-source
  voltages (1.10, 1.06 and 1.11 V) and raised g2-n2 to 2.625 V.
- n1-g1 at 220 fF with a new 50 fF from n2 to g2 left g1-n2 at 2.595 V.
- n1-n2 128 fF, n2-n3 32 fF, n1-g1 220 fF and n2-g2 50 fF gave at most
  2.570 V, now at g3-n4.
- The same with a new 18 fF from n4 to g3 gave at most 2.550 V at fast and
  2.558 V at tt (0 degrees), and under 2.51 V at 45 and 315 degrees.

The last set is drawn (layout/stacks.tcl takes the five sides as a list). On
the drawn stacks the stress10 rows read at most 2.577 V (slow, 0 degrees) and
2.562 V at fast, with 1.121 V drain-source.

## TX deep n-well forward at VSWR 10 from the solver's tolerance

At slow, 1.62 V and 0 degrees the VSWR 10 bench read the TX deep n-well 64 mV
forward to the substrate and 21 mV from forward to the first p-well. The
well's time average over the window was 1.465 V, 0.155 V under VDD, so 15 uA
would have had to leave the well through junctions that the same run showed
reverse-biased. Putting 0 V sources in series with the well diodes, which
adds their currents to the solver's convergence test, moved the average to
1.611 V and the margin to +89 mV. With the bench's own netlist the margin read
+88.5 mV at reltol 1e-4, +101.0 mV at 1e-5 and +101.4 mV at 1e-6, while half
the step and a window at 236 to 240 ns moved the 1e-3 figure by less than
6 mV. The bench now runs at reltol 1e-5. At that tolerance a 10 ps step in the
settling part gives the same figures within 0.2 mV as 4 ps, in 57% of the
time. The TX well's resistor and capacitor were left as they are.

The VSWR 3 stress bench carried the same drift: at slow and 1.62 V it read
0.097 V of junction margin at reltol 1e-3 and 0.117 V at 1e-5, and it now
runs at 1e-5 too. So did the power sweep, which runs the tx bench up to
22 dBm: at 1e-5 its first forward junction moved from 20.60 to 21.25 dBm
delivered at tt and from 19.24 to 20.38 dBm at slow, and half the step at the
limit points now moves the margin by under 2 mV, where it moved 21 and 43 mV
before.

## TX deep n-well at VSWR 10 at a crossing

The stress10 bench at the four crossing corners of the README (run outside
CI) held every row but one: with ff devices at -20 C and high passives, 1.62 V
and 0 degrees, the TX deep n-well keeps 0.30 V to the substrate but goes
54 mV forward to the first p-well (b1). The bodies follow the ANT swing of
about 3.1 V peak, the well's mean is held at VDD by its resistor, and the
well's swing is set by the divider of the p-well junctions against the well's
junction to substrate and the 450 fF MIM capacitor to VSS. The sum of the
two margins is fixed by the swing and the supply (0.25 V at that crossing),
so the capacitor only moves it between them, and the resistor, which sets the
mean, cannot add to it. Attempts on scratch copies of the runs, with the
extracted capacitor changed (side in um, least of the two margins):

| Side | ff, passives high, -20 C | ss, passives low, 85 C | slow | fast | tt |
|---|---|---|---|---|---|
| 15 (drawn) | -0.055 (to b1) | 0.034 (to substrate) | 0.101 | 0.077 | 0.114 |
| 14 | 0.007 | -0.010 | 0.050 | 0.121 | 0.089 |
| 13.5 | 0.039 | -0.032 | 0.025 | 0.122 | 0.062 |
| 13 | 0.071 | | 0.000 | 0.094 | 0.035 |
| 12.5 | 0.103 | | | 0.065 | |
| 10 | -0.018 (to substrate) | | | -0.074 | |

The MIM capacitor moves with the passives and the junctions with the
devices, so the crossing with high passives needs a side under 14.1 um and
the one with low passives a side over 14.2 um. No size holds both, and the
capacitor stays at 15 um, which holds every locked corner. The miss stands
in signoff/pending as vswr10_crossing. A well capacitance that tracks the
junctions (more deep n-well area, about 3300 um^2 more for the same 400 fF)
is the way we see to close it.

## Driver output junctions forward at 14 dBm

The tx and stress benches took their junction figures over the stacks and
wells only and saved no driver output, so nothing showed that the TX gate
driver's output PMOS drain rides over VDD on every RF peak. The on TX stack's
gates follow the swing and push about 0.5 mA of RF through their three
10 kOhm resistors into the TX gate line, which the driver held through its
28 um pull-up alone (123 Ohm at tt). The 180 Ohm bound of driver_rout had
come from a 0.1 V forward allowance that the specification does not grant.
Once the benches printed driver_margin_v (every driver output's PMOS drain to
its n-well, NMOS drain to the substrate, and the low bias line), tx gave
-0.061, -0.067 and -0.058 V at tt, slow and fast, and stress -0.084 V at tt
and 1.98 V and -0.099 V at slow and 1.62 V, each set by the TX gate line. The
RX bias line (-0.021 V, PMOS drain) and the RX gate line (-0.016 V, NMOS
drain) went forward too, fed by the off RX stack. The TX and shunt bias lines
and the low bias line rest on the low bias and kept about 0.18 V.

A line that rests at a rail carries no DC current, so its driver's drain sits
exactly at the rail and its junction at zero bias. Whatever RF is left at the
drain puts the junction forward by its peak, so a filter divides the forward
voltage but cannot bring it to zero. Only a resting level inside the rails
would, as the low bias gives the TX and shunt bias lines. The specification
puts an on gate at VDD, an off gate at ground and an off stack's drains and
sources at VDD, and a level just under VDD would need a second regulator
against the 1.3 uA left in the 10 uA budget. Three attempts, the first two
on scratch copies of the tx deck at tt with the extracted leaves:

- Capacitors alone, 4 pF from each of the TX gate, RX gate and RX bias lines
  to VSS at the driver: -21.0, -9.3 and -7.0 mV. The capacitor shares the RF
  with the driver's 123 Ohm, so a few mV would need tens of pF.
- A series resistor from each driver to its line and a capacitor on the line
  side, on every line that rests at a rail, the RX bias line's resistor
  1.4 or 1.9 kOhm with 4 pF. In tx every drain stayed within 0.6 mV of its
  rail (gate lines 10 or 19 kOhm with 0.5 to 2 pF). But the chip bench at
  slow (gate lines 19 kOhm with 1 to 4 pF) gave settle 4.76 and 4.92 us and
  ready_margin 252 and 92 ns (4.60 us and 407 ns before), because the RX
  stack's end nodes charge through the RX bias line's resistor on the change
  from RX to TX. The gate lines' resistors alone moved settle to 4.53 us and
  dead_ns from 292 to 175 ns.
- The design now (xschem/line_filters.sch): 20 kOhm and 1.35 pF on each gate
  line, and 0.5 kOhm and 3.8 pF on the RX bias line, drawn as one leaf above
  the low bias. On the drawn macro tx gives -1.5, -1.3 and -1.9 mV at tt,
  slow and fast, and stress at most -3.4 mV (fast, 1.62 V), each time on the
  RX bias line. At tt the TX gate line's drain keeps within 0.39 mV of VDD,
  the RX gate line's within 0.10 mV of VSS and the shunt gate line's within
  0.002 mV (a copy of the tx deck that printed every line). TX loss rose by
  0.003 dB.

The rows driver_junctions and driver_junctions_vswr stay in signoff/pending
with these figures.
