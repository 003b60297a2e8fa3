# fujord-antsw

fujord-antsw is an SPDT transmit/receive antenna switch, hard IP in SKY130 bulk
CMOS, for the 14 dBm NB-IoT radio of a wearable patient monitor at 900 MHz. Three
stacks of three nfet_01v8 in deep n-well switch the antenna between the PA and
the LNA, with a shunt stack that grounds the LNA input whenever TX is on. Every
stack sits between its own two 30 pF MIM blocking capacitors, so its drains and
sources carry a DC level of their own (DC-block biasing): an off stack has its
drains and sources at VDD and its gate at ground, which holds V_GS at -VDD
without a negative rail. Inverter-chain drivers set the gate and bias lines,
and a break-before-make sequencer in SystemVerilog orders their edges. The bias
lines of the stacks that carry the TX swing return to a regulated level of
about 0.2 V rather than ground, so that every junction of an on stack stays
reverse-biased at full swing. The three stacks are drawn in Magic, and every
bench simulates their extracted netlists.

```
   TX --|30p|-- TX series (3 nfet) --|30p|--+-- ANT --- L (Q 30, off-core) to ground
                                            |
   RX --+--|30p|-- RX series (3 nfet) --|30p|--+
        |
        +--|30p|-- RX shunt (3 nfet) --|30p|-- ground

   tx_en rx_en sleep --> synchroniser --> sequencer (clk, rst_n) --> 6 drivers
   drivers --> gate lines (10 kOhm to each gate), bias lines (20 kOhm to each drain and source)
   lowbias (about 0.2 V) --> pull-down of the TX and shunt bias drivers
```

## Results

Figures from the last clean-clone CI run (`signoff run signoff/antsw.toml`, its
spec/values.csv). The stacks are their extracted layouts with merged fingers,
while the drivers and the low bias are schematic, as the specification has it
for the loss, isolation and harmonic rows. signoff therefore reports every row
as met on the schematic, because it names a run by its least extracted cell.
The sequencer runs as RTL through d_cosim in the chip bench and as the kit's
extracted cells in the idle bench. Corners are tt (1.8 V, 27 C), slow (ss,
1.62 V, 85 C, res and cap high) and fast (ff, 1.98 V, -20 C, res and cap low).
The stress rows run at 1.98 V at each corner, and the mismatch rows give the
range of five fixed-seed samples at tt. The RF transients measure 116 to
120 ns after the operating point, at the steady state recorded under
Convergence below.

| Row | Figure | Limit | tt | slow | fast |
|---|---|---|---|---|---|
| tx_il | tx.il_db | at most 1.4 dB | 0.729 | 0.820 | 0.674 |
| rx_il | rx.il_db | at most 1.8 dB | 1.296 | 1.464 | 1.159 |
| isolation | tx.iso_db | at least 25 dB | 44.3 | 43.2 | 44.8 |
| hd3 | tx.hd3_dbc | at most -40 dBc | -71.0 | -66.1 | -76.2 |
| stress_vds | stress.vds_v | at most 1.4 V | 0.943 | 0.944 | 0.943 |
| stress_gate | stress.vgate_v | at most 2.6 V | 2.474 | 2.459 | 2.489 |
| stress_vds_mismatch | stress.vds_v | at most 1.4 V | 0.943 to 0.944 | | |
| junctions | tx.junction_margin_v | at least 0 V | 0.164 | 0.131 | 0.198 |
| junctions_vswr | stress.junction_margin_v | at least 0 V | 0.189 | 0.188 | 0.195 |
| junctions_vswr_mismatch | stress.junction_margin_v | at least 0 V | 0.189 to 0.193 | | |
| settle | chip.settle_us | at most 5 us | 3.93 | 4.77 | 3.12 |
| no_overlap | chip.dead_ns | at least 0 ns | 291.9 | 291.4 | 293.5 |
| idd | idle.idd_ua | at most 10 uA | 9.02 | | |
| function_tt | chip.tx_il_db | at most 1.4 dB | 0.731 | | |
| function | chip.tx_il_db | at most 1.4 dB | 0.731 | 0.820 | 0.675 |
| model_agreement | model.il_error_db | at most 0.2 dB | not built | | |
| sequencer_bench | seq.failures | at most 0 | 0 | | |
| sequencer_reset | seq.unknowns | at most 0 | 0 | | |
| flow_setup | flow.setup_slack_ns | at least 0 ns | not built | | |
| flow_hold | flow.hold_slack_ns | at least 0 ns | not built | | |
| flow_routed | flow.violations | at most 0 | not built | | |
| tx_il_stretch | tx.il_db | at most 1 dB (stretch) | 0.729 | 0.820 | 0.674 |
| p01db_stretch | comp.p01db_dbm | at least 20 dBm (stretch) | not built | | |
| shunt_lead | chip.shunt_ns | at least 0 ns | 291.7 | 291.8 | 293.1 |
| off_margin | tx.off_margin_v | at least 0 V | 1.164 | 1.013 | 1.312 |
| on_forward | tx.on_forward_v | at most 0.1 V | -0.164 | -0.131 | -0.198 |
| stress_off_margin | stress.off_margin_v | at least 0 V | 1.025 | 1.057 | 0.983 |
| stress_on_forward | stress.on_forward_v | at most 0.1 V | -0.189 | -0.188 | -0.195 |
| lowbias_stability | lowbias_loop.pm_deg | at least 45 deg | 63.1 | 52.3 | 72.2 |
| lowbias_startup | lowbias_startup.startup_us | at most 50 us | 15.4 | 18.7 | 12.7 |

A negative on_forward_v means that every junction of the on stacks is
reverse-biased by that much. The chip bench measures its loss in 12-period
bursts inside a 43 us run. Its TX loss at tt (0.7305 dB) is within 0.0011 dB
of the tx bench's steady state and its RX loss (1.2962 dB) within 0.0003 dB of
the rx bench's small-signal figure, so the short bursts stand for the steady
state there. Each stack's own configuration adds the R_on rows under Layout.
The idle bench runs at tt only, because the specification holds static current
at the typical corner.

## Convergence

`make convergence` reruns tx at tt with half the step, a tenfold tighter reltol
and a window 120 ns later. On the extracted stacks it moved IL by at most
0.0002 dB, HD3 by at most 0.04 dB and every junction figure by at most 1.7 mV
(the table is in doc/failures.md). Most of the spread seen before came from the
kit's pw2dn card, whose series resistance ngspice scales to about 1 pOhm. The
top assembly therefore uses the kit's noresistor variant of that card, with
the corner's capacitance parameters.

## Bench run times

Wall time of one run of each bench in the last CI run on 8 cores, from its deck
to the last line of its log. Each run is one ngspice thread, so this is about
its CPU time.

| Bench | One run (s) | Runs in CI |
|---|---|---|
| tx | 10 to 11 | 3 |
| rx | 1 | 3, and 3 more for the RX fault |
| stress (four phases) | 43 to 48 | 3, and 5 mismatch samples |
| chip | 40 to 41 | 3 |
| idle | 390 | 1 |
| lowbias_loop, lowbias_startup | 1 | 3 each |
| stack_ron (each stack) | about 1 | 3 each |

The whole CI (.ci/run) took 561 s from a clean clone. The idle bench, which
simulates the sequencer's cells as transistors at 26 MHz for 18 us, is still
the longest run.

## Crossing runs

The shortest benches were run once outside CI at crossings of the
specification's ranges, on the extracted stacks, from a configuration that adds
four corners to signoff/antsw.toml and is not committed: slow devices cold (ss,
1.62 V, -20 C, res and cap high), fast devices hot at low supply (ff, 1.62 V,
85 C, res and cap low), and passives against transistors (ss devices at 1.62 V
and 85 C with res and cap low, ff devices at 1.98 V and -20 C with res and cap
high). Each was `signoff sim` of tx, rx, stress and chip at that corner, stress
at 1.98 V. Every row held.

| Crossing | tx il_db | tx junction_margin_v | rx il_db | stress vds_v | stress vgate_v | stress junction_margin_v | chip settle_us | chip tx_il_db |
|---|---|---|---|---|---|---|---|---|
| ss, -20 C | 0.734 | 0.110 | 1.334 | 0.944 | 2.462 | 0.165 | 4.59 | 0.734 |
| ff, 85 C, 1.62 V | 0.870 | 0.157 | 1.448 | 0.936 | 2.483 | 0.211 | 3.18 | 0.871 |
| ss, res and cap low | 0.916 | 0.123 | 1.508 | 0.984 | 2.518 | 0.179 | 3.05 | 0.915 |
| ff, res and cap high | 0.580 | 0.204 | 1.110 | 0.924 | 2.470 | 0.202 | 4.91 | 0.581 |

Settling has its least margin with ff devices and high passives at -20 C
(4.91 us against 5 us), because the end nodes' capacitance and the bias
resistors are both at their high ends there. The least junction margin is with
ss devices at -20 C (0.110 V), where the low bias level is lowest.

## Layout

layout/stacks.tcl draws the three stacks in Magic from the kit's device
generators (`make layout`). Each device is four rows of 5 um fingers in its own
p-well inside the stack's deep n-well, with n-well strips between the p-wells,
a body ring and taps. The RF path runs down the middle as met3 bars from n1 to
n4, and each 30 pF capacitor is four MIM units of 61 um. The TX body bootstrap
capacitors and the RX feed-forward capacitors sit beside the devices they
serve. Each stack has its own configuration of kind analog
(signoff/tx_stack.toml and the others), which requires zero DRC errors in the
kit's KLayout deck and in Magic's full rules, an LVS match, and an
on-resistance row from a small-signal bench of the stack alone.

![The three stacks](doc/core.png)

doc/core.png is generated from the drawn GDS by `make core-png` (layout/core_png.py).

| Stack | Area (um^2) | Width x height (um) | R_on row, tt / slow / fast (Ohm) | Bound (Ohm) |
|---|---|---|---|---|
| tx_stack | 71,073 | 166.0 x 428.1 | 2.92 / 3.92 / 2.01 | 4.0 |
| rx_stack | 48,681 | 129.3 x 376.5 | 5.84 / 7.82 / 4.03 | 8.0 |
| shunt_stack | 48,681 | 129.3 x 376.5 | 8.97 / 12.0 / 6.20 | 15 |

The bounds are the loss budget's slow-corner on-resistances (the shunt's from
the isolation budget). The core of three stacks is 0.168 mm^2 against the
plan's 0.1 mm^2. The R_on figures are from `signoff run` on each stack
configuration, on the extracted netlist.

The benches simulate Magic's extraction with its parallel fingers merged
(layout/merge_fingers.py): w, as, ad, ps and pd are summed, nf stays at the
finger count, and nrd and nrs are set as the kit's symbol sets them, because
Magic extracts no diffusion resistance. A tx run at tt took 12.8 s on the
merged netlist and 114 s on the every-finger one, at the benches' former
13 ns window. The well diodes sit in the top assembly at the drawn areas and
perimeters, and the merge drops Magic's linear well capacitors so each well is
counted once. Magic's figures against the kit's diodes at the drawn sizes:

| Stack | Magic, p-well to deep n-well (fF) | pw2dn (fF) | Magic, deep n-well to substrate (fF) | ps2dn (fF) |
|---|---|---|---|---|
| tx_stack | 112.5 | 165 to 266 | 454 | 385 to 417 |
| rx_stack | 66.5 | 97 to 156 | 253 | 280 to 297 |
| shunt_stack | 51 | 73 to 118 | 202 | 257 to 271 |

Magic gives about half the p-well diode's capacitance and is close to the deep
n-well diode. The dropped capacitors leave 87% of Magic's capacitance in the
TX stack's netlist. The drain and source met3 columns couple 96 to 298 fF
across each device, more than the schematic held, so TX-to-RX isolation fell
from 50.4 dB on the schematic to about 44 dB on the extracted stacks.

## Ports

| Port | Direction | Description |
|---|---|---|
| ANT | inout | antenna, 50 Ohm, DC-free (the off-core inductor grounds it) |
| TX | input | from the PA, 50 Ohm, DC-free |
| RX | output | to the LNA, 50 Ohm, DC-free |
| VDD, VSS | supply | 1.62 to 1.98 V and ground |
| tx_en, rx_en, sleep | input | 1.8 V logic, asynchronous to clk |
| clk | input | 26 MHz radio reference, which times the dead time |
| rst_n | input | asynchronous active-low reset, synchronous release |

## Modes

| Mode | Inputs | TX series | RX series | RX shunt |
|---|---|---|---|---|
| TX | tx_en=1, sleep=0 (rx_en ignored) | on | off | on |
| RX | tx_en=0, rx_en=1, sleep=0 | off | on | off |
| Isolate | both enables 0, or sleep=1, or reset | off | off | on |

On a mode change every bias line moves at once and the series gate that turns
off falls at once. The series gate that turns on rises 8 clock cycles (308 ns)
later. The shunt turns on with the change into TX and turns off 8 cycles after
leaving TX, so it conducts before and after TX. Turning TX off while the PA
still drives is outside the operating conditions.

The bodies of every stack return to ground through 10 kOhm. An on TX or shunt
stack has its drains and sources at the low bias level of about 0.2 V (0.21 V
at tt, 0.18 V at slow, 0.23 V at fast), so its junctions start with that much
reverse bias, and the TX stack's 3 pF body bootstrap capacitors keep the
bodies following the swing. The RX series stack sits at 0 V when on, because
it only carries received signals. An off stack has its drains and sources at
VDD. The rows junctions, junctions_vswr and junctions_vswr_mismatch hold the
least reverse bias of every junction (drain and source to p-well, p-well to
deep n-well, deep n-well to substrate) over the RF cycle at 0 V or more.

The low bias (xschem/lowbias.sch) is a divider reference under an lvt PMOS
diode, a PMOS-input error amplifier and an NMOS sink that takes the end nodes'
charge at each mode change, Miller compensated, with 10 pF on the line to hold
it at RF. The idle bench at tt gave 6.21 uA before it and 9.02 uA with it. Its loop is shown stable by the lowbias_loop
bench (phase margin at rest in TX, isolate and RX) and its start-up by the
lowbias_startup bench (a 10 us supply ramp).

In RX mode the off TX stack gives about 16 dB of ANT-to-TX isolation at
900 MHz, so about 2% of the received power, near 0.1 dB of RX loss, goes into
the PA port. The rx bench terminates TX in 50 Ohm, which is the PA port's
impedance that the RX loss figures assume. The topology has no TX shunt, as in
Integrated Antenna Switch for NB-IoT, section 5.3.

## Loss budget

Planned TX loss at 900 MHz, by element. The last line was added after the
second review of the plan, because neither the netlists nor the budget held the
metal and via resistance of the RF path.

| Element | tt (dB) | slow (dB) |
|---|---|---|
| TX stack R_on, 2.5 Ohm at tt, 4.0 Ohm at slow | 0.21 | 0.34 |
| off RX stack and shunt path seen at ANT | 0.10 | 0.10 |
| TX stack junction and well capacitance | 0.15 | 0.15 |
| blocking capacitors, series reactance and bottom plates | 0.15 | 0.15 |
| matching inductor, Q 30 | 0.10 | 0.10 |
| gate, body, bias and well resistors at full swing | 0.23 | 0.20 |
| RF wiring, 0.38 Ohm a path from the drawn straps | 0.03 | 0.03 |
| total | 0.97 | 1.07 |

The tx bench measures less than this sum (see Results), because the plan's
lines were bounds taken one at a time. The wiring line was budgeted at
1.1 Ohm a path before the stacks were drawn. spice/antsw.spice now carries
0.17 to 0.20 Ohm at each stack end, computed from the drawn met4 straps and
via3 arrays by sheet and via resistance, plus 0.1 Ohm for the undrawn joins of
the assembly, because extraction is capacitance only.

## Set-up and use

Required tools: ngspice 45 with d_cosim and ivlng, xschem, Magic, Netgen,
KLayout, Icarus Verilog, Yosys with read_slang, Python 3 with numpy and pytest, and `signoff`, the
project's sign-off command, with the SKY130 PDK under PDK_ROOT. Only a run
whose last line is SIGNOFF PASS is signed off. Open items stand in
signoff/pending and are printed by every check, so a run with open items ends
in SIGNOFF OPEN.

Run the main bench (TX at 14 dBm, every corner) and print its table:

    make table

Build everything from source, run the unit tests and every sign-off
configuration (the command CI runs):

    make check

CI (.ci/run) took 561 s on 8 cores from a clean clone (see Bench run times).

## Sources

| Path | Content |
|---|---|
| xschem/ | leaf schematics: tx_stack, rx_stack, shunt_stack, driver, lowbias |
| layout/ | Magic Tcl script of the three stacks, the finger merge of their extraction, the core picture |
| spice/antsw.spice | top assembly of stacks, drivers, low bias, well diodes and RF wiring resistance |
| rtl/antsw_seq.sv | sequencer |
| tb/ | sequencer testbench and its run script |
| synth/ | Yosys synthesis of the sequencer to sky130_fd_sc_hd, and its SPICE writer |
| benches/ | ngspice benches tx, rx, stress, chip, idle, lowbias_loop, lowbias_startup, the stacks' on-resistance, the d_cosim view of the sequencer, the RF measurement and the convergence run |
| signoff/ | sign-off configurations (antsw and one for each drawn stack), locked limits and the pending list |
| tests/ | unit tests of the RF measurement and the finger merge, planted faults |
| doc/ | design review table and failure notes |

## Open items

The real-number model with its agreement row, comp bench and load-pull
sweeps, the OpenROAD flow of the sequencer, the transistor power sweep, the
matching inductor's choice from the extracted ANT capacitance, the second
circuit fault and the datasheet are not built yet. Each is a row of
signoff/pending with its reason.
