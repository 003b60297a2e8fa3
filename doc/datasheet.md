# fujord-antsw datasheet

fujord-antsw is an SPDT transmit/receive antenna switch for 900 MHz NB-IoT at
the 14 dBm power class, delivered as hard IP in SKY130 bulk CMOS. A TX series
stack joins the PA to the antenna, an RX series stack joins the antenna to the
LNA, and an RX shunt stack grounds the LNA input whenever TX is on. Each stack
is three nfet_01v8 devices in deep n-well between two 30 pF MIM blocking
capacitors, biased by DC-block biasing, so the switch needs no negative rail.
A break-before-make sequencer, clocked by the radio's 26 MHz reference, orders
the gate and bias edges and raises ready once the switch has settled. In sleep
every stack and the low bias are off, and the switch draws leakage only. The board adds one 15 nH inductor with a Q of at
least 30 from ANT to ground.

## Pins

| Pin | Direction | Description | Macro edge, layer, x (um) |
|---|---|---|---|
| ANT | inout | antenna, 50 Ohm, DC-free, 15 nH to ground on the board | bottom, met3, 414.6 to 466.6 |
| TX | input | from the PA, 50 Ohm, DC-free | bottom, met3, 49.4 to 89.4 |
| RX | output | to the LNA, 50 Ohm, DC-free | bottom, met3, 740.3 to 780.3 |
| VDD | supply | 1.62 to 1.98 V | inner ring, met4 top and bottom, met3 sides |
| VSS | supply | ground; the shunt returns to the top side of the ring | outer ring, met4 top and bottom, met3 sides |
| tx_en, rx_en, sleep | input | 1.8 V logic, asynchronous to clk | top, met2, 375.7, 385.8, 395.5 |
| clk | input | 26 MHz radio reference, may stop in sleep | top, met2, 355.4 |
| rst_n | input | asynchronous active-low reset, released on clk | top, met2, 365.6 |
| ready | output | the mode asked for is held and settled; the PA may drive | top, met2, 405.6 |

The positions are those of build/layout/antsw_macro.lef, written by Magic from
the drawn macro (`make macro`).

## Modes

| Mode | Inputs | TX series | RX series | RX shunt | Low bias | clk | ready |
|---|---|---|---|---|---|---|---|
| TX | tx_en=1, sleep=0 (rx_en ignored) | on | off | on | on | running | high once settled |
| RX | tx_en=0, rx_en=1, sleep=0 | off | on | off | on | running | high once settled |
| Isolate | tx_en=0, rx_en=0, sleep=0 | off | off | on | on | running | high once settled |
| Reset | rst_n=0 | off | off | off | on | running or stopped | low |
| Sleep | sleep=1 | off | off | off | off, line at VSS | may stop | low |

An off stack has its drains and sources at VDD. An input counts once two
samples of clk agree, and the first bias edge follows within 5 cycles
(192 ns). On a mode change every bias line moves at once and the series gate
that turns off falls at once. The series gate that turns on rises 8 cycles
(308 ns) later. The shunt turns on with the change into TX and turns off
8 cycles after TX ends, so it conducts before and after TX. sleep and rst_n
turn every stack off at once without a clock. Hold rst_n low, or sleep high,
while VDD ramps and until clk runs. The sequencer has no power-on reset, and
an unreset state can hold both series stacks on. Leaving reset or sleep is an
ordinary mode change into the mode that the pins ask for, with no wake count.

ready rises 127 cycles (4.88 us) after the first bias edge of the last mode
change, after every gate, drain-source, body, deep n-well and low bias node
has settled within 10 mV at every corner. It falls within gate delays of a
pin that asks for another mode, and comes back by itself when the input filter
rejects the change as a glitch. It is low in reset and sleep.

Sleep is a shutdown. With the clock stopped the switch draws 0.021 uA at tt,
0.046 uA at slow and 0.024 uA at fast (shutdown bench, extracted leaves and the
routed sequencer as the kit's extracted cells). Fast devices at 85 C draw far
more, 2.07 uA at 1.62 V and 4.22 uA at 1.98 V (Crossings).

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| frequency | 900 MHz band (loss curves below from 600 MHz to 1.2 GHz) |
| PA power delivered to ANT | 14 dBm for the rows below, at most the power limit under Power handling |
| antenna load | 50 Ohm for the loss rows, VSWR 3 at any phase for the stress and junction rows |
| PA port in RX mode | 50 Ohm |
| clk | 26 MHz while awake; it may stop in sleep and in reset |

The PA must follow ready:

- It starts to drive only once ready is high.
- It is off before tx_en falls, before sleep rises and before rst_n falls,
  because each of these turns the TX stack off at once, which would then face
  the PA's open-circuit swing. There is no turn-off guard, and ready falling
  is the PA's stop signal, not a licence to keep driving.

In RX mode the PA port must present 50 Ohm (or a PA that is off but
terminated), because the off TX stack passes about 2% of the received power
into it, and the RX loss figures assume that termination.

## Performance

Every row of the specification and of the project at each corner, from the
last clean-clone CI run (`signoff run signoff/antsw.toml`, its
spec/values.csv). Corners are tt (1.8 V, 27 C), slow (ss, 1.62 V, 85 C, res
and cap high) and fast (ff, 1.98 V, -20 C, res and cap low). The stress rows
run at 1.98 V, except junctions_vswr_low_supply at 1.62 V, and the mismatch
rows give the range of five fixed-seed samples at tt. The netlist column says
what was simulated. Extracted means every analog leaf from its layout: the
three stacks with merged fingers, the drivers, the low bias and the line
filters, with the macro's RF straps as lumped elements. The model rows
compare the real-number model with the extracted transistors in one bench.
The logic rows run the RTL in Icarus and the routed layout in the stock
OpenROAD flow.

Two project rows are not met. driver_junctions and driver_junctions_vswr hold
the drivers' output drain junctions and the low bias line at 0 V of reverse
bias or more over the RF cycle. A driver that holds a gate line or the RX
bias line at a rail has its drain junction at zero bias, and the line filters
divide the stacks' RF on the line but leave some of it on the drain, which
then goes 1 to 4 mV forward on its peaks, most on the RX bias line. Every
stack junction stays reverse-biased at the three corners.

<!-- BEGIN rows: generated by doc/results_table.py, do not edit -->
| Row | Figure | Limit | tt | slow | fast | Netlist |
|---|---|---|---|---|---|---|
| tx_il | tx.il_db | at most 1.4 dB | 0.675 | 0.771 | 0.611 | extracted |
| rx_il | rx.il_db | at most 1.8 dB | 1.091 | 1.254 | 0.954 | extracted |
| isolation | tx.iso_db | at least 25 dB | 44.1 | 43.0 | 44.7 | extracted |
| hd3 | tx.hd3_dbc | at most -40 dBc | -77.2 | -73.1 | -81.3 | extracted |
| stress_vds | stress.vds_v | at most 1.4 V | 0.909 | 0.904 | 0.914 | extracted |
| stress_gate | stress.vgate_v | at most 2.6 V | 2.453 | 2.464 | 2.457 | extracted |
| stress_vds_mismatch | stress.vds_v | at most 1.4 V | 0.908 to 0.909 |  |  | extracted |
| junctions | tx.junction_margin_v | at least 0 V | 0.153 | 0.119 | 0.188 | extracted |
| junctions_vswr | stress.junction_margin_v | at least 0 V | 0.175 | 0.174 | 0.180 | extracted |
| junctions_vswr_mismatch | stress.junction_margin_v | at least 0 V | 0.166 to 0.184 |  |  | extracted |
| settle | chip.settle_us | at most 5 us | 3.735 | 4.543 | 2.966 | extracted |
| no_overlap | chip.dead_ns | at least 0 ns | 215.5 | 205.8 | 223.3 | extracted |
| idd | idle.idd_ua | at most 10 uA | 6.210 to 8.690 |  |  | extracted |
| function_tt | chip.tx_il_db | at most 1.4 dB | 0.676 |  |  | extracted |
| function | chip.tx_il_db | at most 1.4 dB | 0.676 | 0.772 | 0.612 | extracted |
| model_agreement | model.il_error_db | at most 0.2 dB | 0.004 | 0.003 | 0.004 | model and extracted |
| sequencer_bench | seq.failures | at most 0 | 0 |  |  | RTL |
| sequencer_reset | seq.unknowns | at most 0 | 0 |  |  | RTL |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 0.163 |  |  | routed layout |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.124 |  |  | routed layout |
| flow_routed | flow.violations | at most 0 | 0 |  |  | routed layout |
| tx_il_stretch | tx.il_db | at most 1 dB (stretch) | 0.675 | 0.771 | 0.611 | extracted |
| p01db_stretch | comp.p01db_dbm | at least 20 dBm (stretch) | 21.0 | 20.1 | 21.7 | model |
| shunt_lead | chip.shunt_ns | at least 0 ns | 208.1 | 199.8 | 216.1 | extracted |
| off_margin | tx.off_margin_v | at least 0 V | 1.148 | 0.999 | 1.294 | extracted |
| on_forward | tx.on_forward_v | at most 0.1 V | -0.153 | -0.119 | -0.188 | extracted |
| stress_off_margin | stress.off_margin_v | at least 0 V | 0.986 | 1.023 | 0.940 | extracted |
| stress_on_forward | stress.on_forward_v | at most 0.1 V | -0.175 | -0.174 | -0.180 | extracted |
| harmonics_50ohm | tx.harmonic_dbm | at most -30 dBm | -49.3 | -48.5 | -49.5 | extracted |
| harmonics_vswr3 | stress.harmonic_dbm | at most -30 dBm | -44.2 to -43.5 | -43.8 to -43.4 | -43.6 to -43.5 | extracted |
| stress10_vds | stress10.vds_v | at most 1.4 V | 0.103 to 1.119 | 0.102 to 1.115 | 0.105 to 1.124 | extracted |
| stress10_gate | stress10.vgate_v | at most 2.6 V | 2.034 to 2.562 | 2.035 to 2.576 | 2.035 to 2.566 | extracted |
| stress10_junctions | stress10.junction_margin_v | at least 0 V | 0.114 to 0.191 | 0.101 to 0.186 | 0.076 to 0.200 | extracted |
| return_loss | match.rl_worst_db | at least 15 dB | 16.38 | 16.06 | 16.32 | extracted |
| junctions_vswr_low_supply | stress.junction_margin_v | at least 0 V | 0.119 | 0.117 | 0.124 | extracted |
| driver_junctions | tx.driver_margin_v | at least 0 V | -0.002 | -0.001 | -0.002 | extracted |
| driver_junctions_vswr | stress.driver_margin_v | at least 0 V | -0.003 to -0.002 | -0.002 to -0.002 | -0.003 to -0.003 | extracted |
| lowbias_stability | lowbias_loop.pm_deg | at least 45 deg | 64.0 | 55.6 | 57.7 | extracted |
| lowbias_startup | lowbias_startup.startup_us | at most 50 us | 15.28 | 18.48 | 12.66 | extracted |
| sequencer_model_bench | seq.model_failures | at most 0 | 0 |  |  | RTL |
| ready_margin | chip.ready_margin_ns | at least 0 ns | 1274.3 | 466.7 | 2043.5 | extracted |
| ready_latency | chip.ready_latency_us | at most 5.5 us | 5.010 | 5.010 | 5.010 | extracted |
| wake_junctions | chip.wake_junction_margin_v | at least 0 V | 0.150 | 0.112 | 0.187 | extracted |
| shutdown | shutdown.idd_ua | at most 0.5 uA | 0.021 | 0.046 | 0.024 | extracted |
| shutdown_goal | shutdown.idd_ua | at most 0.1 uA (stretch) | 0.021 |  |  | extracted |
<!-- END rows -->

## Return loss

The off-core inductor resonates the capacitance that the switch puts at ANT in
TX mode. The match bench reads it on the extracted stacks at each corner (last
CI run), and 15 nH is the nearest standard value to its tt resonance.

<!-- BEGIN return loss: generated by doc/results_table.py, do not edit -->
| Figure | tt | slow | fast | Unit |
|---|---|---|---|---|
| capacitance at ANT, TX mode | 2.165 | 2.148 | 2.189 | pF |
| return loss at TX, TX mode | 22.3 | 22.9 | 21.1 | dB |
| return loss at ANT, TX mode | 25.9 | 24.8 | 26.6 | dB |
| return loss at RX, RX mode | 16.38 | 16.06 | 16.32 | dB |
| return loss at ANT, RX mode | 19.54 | 19.22 | 19.61 | dB |
<!-- END return loss -->

![TX and RX loss and isolation against frequency](loss_freq.png)

The curves are the match bench's small-signal sweeps of the last CI run at each
corner, on the extracted stacks.

## TX loss budget

Each line is what one group of elements costs in the model's network at
900 MHz into 50 Ohm ports. The model bench builds that network at each corner
from .op and .ac runs of the extracted stacks alone (every branch between the
stack's nodes, with its conductance and capacitance in the on and off state),
reads the inductor from spice/match.spice and the wiring from
spice/antsw.spice, and compares it with the network in which that group is
ideal: a channel or a blocking capacitor shorted, a capacitance or a resistor
removed, the inductor lossless, the wiring at zero. A capacitance that goes
also moves the resonance at ANT, so those networks are compared at their own
best inductor. The lines are each taken alone and overlap, so their sum is
larger than the whole network's loss. The last two lines are the measured
losses at 14 dBm. Figures from the last clean-clone CI run.

<!-- BEGIN budget: generated by doc/results_table.py, do not edit -->
| Line | tt (dB) | slow (dB) | fast (dB) |
|---|---|---|---|
| TX stack on-resistance | 0.313 | 0.434 | 0.213 |
| off RX stack's off capacitance | 0.020 | 0.020 | 0.020 |
| junction, well and node capacitance of every stack | 0.034 | 0.042 | 0.029 |
| blocking capacitors, series reactance and bottom plates | 0.097 | 0.098 | 0.098 |
| matching inductor, Q of 30 | 0.090 | 0.090 | 0.089 |
| gate, body, bias and well resistors | 0.228 | 0.203 | 0.261 |
| RF wiring resistance | 0.025 | 0.025 | 0.025 |
| sum of the lines | 0.807 | 0.912 | 0.736 |
| model network, small signal | 0.666 | 0.758 | 0.604 |
| model at 14 dBm (model bench) | 0.672 | 0.768 | 0.608 |
| extracted transistors at 14 dBm (tx bench) | 0.675 | 0.771 | 0.611 |
<!-- END budget -->

The on-resistance and the gate, body, bias and well resistors take most of the loss. The
resistors cost least at slow, where res_high_po is high. The extraction has
no substrate resistance, so substrate loss is not in these figures.

## Power handling

The power limit is the ANT peak voltage at which the first junction of any
stack in TX mode loses its reverse bias. The model bench finds it at each
corner from the stacks' DC levels (.op) and their small-signal transfers from
ANT to each junction at 900 MHz, converted to delivered power through the
model's network. The model clips the ANT voltage there, so its output P0.1dB
(comp bench, a power sweep of the model) sits just above the limit. Figures
from the last clean-clone CI run.

<!-- BEGIN power: generated by doc/results_table.py, do not edit -->
| Model figure | tt | slow | fast |
|---|---|---|---|
| power limit, peak ANT voltage (V) | 3.45 | 3.12 | 3.72 |
| power limit, delivered into 50 Ohm (dBm) | 20.77 | 19.87 | 21.41 |
| output P0.1dB (dBm) | 21.02 | 20.11 | 21.68 |
<!-- END power -->

The transistor power sweep (`make power-sweep`, record in doc/power_sweep.md)
checks the limit outside CI. It runs the tx bench on the extracted leaves with
the macro's straps at tt and slow, with the available power stepped up from
14 dBm delivered.

| Transistor sweep | tt | slow |
|---|---|---|
| first junction forward (limit), delivered (dBm) | 21.25 | 20.38 |
| a junction 0.1 V forward, delivered (dBm) | 21.77 | 20.95 |
| loss grown by 0.1 dB | not reached; runs stop from 23.67 dBm available | not reached; runs stop from 22.77 dBm available |
| junction that goes first | TX deep n-well to b1 | TX deep n-well to b1 |

The sweep runs at reltol 1e-5, and half the step at its limit points moves the
junction margin by at most 1.7 mV. The model's limit is 0.48 dB under the
sweep's at tt (20.77 against 21.25 dBm) and 0.51 dB under at slow (19.87
against 20.38 dBm), so the model is the pessimistic one by about half a dB,
as it was before the macro was drawn. An earlier sweep at the tx bench's
reltol of 1e-3 read 20.60 and 19.24 dBm, low by the numerical drift of the
deep n-well (doc/failures.md). Both find a TX stack well junction first. At
the limit the loss itself has grown by only 0.006 dB at tt and 0.009 dB at
slow, so P0.1dB is given as the model's figure, which is set by the junction
and not by compression of the loss. At slow it is 20.1 dBm against the 20 dBm
stretch row, and the transistor sweep puts the first forward junction 0.3 dB
higher. Above the limit the switch still passes power, but a junction
conducts, which the specification does not allow.

![Delivered power and HD3 against input power](power.png)

HD3 at 14 dBm delivered is in the performance table (tx bench). Against
power, the transistor sweep's HD3 rises by about 2.0 dB a dB, from
-78.5 dBc at 14 dBm to -64.2 dBc at 21 dBm delivered at tt. The model's HD3
reads 3.9 to 4.4 dB worse than the transistors at 14 dBm (model bench, every
corner). No row holds it, and the load-pull HD3 below carries the same
margin.

## Load-pull

`make load-pull` drives the model from 50 Ohm with 15.4 dBm available into ANT
loads of VSWR 3, 5 and 10, every 15 degrees, at tt and slow, and records
delivered power, HD3 and the linear estimates of device voltages and junction
margins in doc/load_pull.md. At VSWR 3 and 5 no point fails at either corner.
The worst HD3 at VSWR 3 is -61.1 dBc (slow). At VSWR 10, slow, the four
phases from 330 to 15 degrees reach the model's power limit, and at 0 degrees
HD3 is -40.9 dBc. At tt no point fails up to VSWR 10.

The same target runs the transistor stress bench at VSWR 10 beside the model,
at eight phases and the corner's own supply. The model's delivered power is
within 0.20 dB of the transistors', its drain-source peaks read up to 0.028 V
low and its gate peaks up to 0.022 V high. Its junction margins agree within
9 mV except at slow and 0 degrees, where the model gives 0.041 V and the
transistors 0.101 V, so its power limit is the pessimistic one there. The
transistor benches stay the reference for the stress rows (Ruggedness).

![HD3 against load phase](load_pull.png)

## Ruggedness

The NB-IoT requirements of the reference ask for full performance up to VSWR 3,
operation up to VSWR 10, and spurious emissions under -30 dBm from 1 GHz up
(Integrated Antenna Switch for NB-IoT, section 1.2). We hold all three on the
extracted stacks in the macro's top assembly, with TX driven from 50 Ohm at
15.4 dBm available and the load placed at ANT beside the 15 nH inductor. The
figures below come from the signoff run named in the README, and each row
holds at every corner.

At VSWR 3 (stress bench, phases 0, 90, 180 and 270 degrees) the stress and
junction rows of the performance table hold at 1.98 V and at 1.62 V, and the
load takes 13.2 to 13.7 dBm at tt.

At VSWR 10 (stress10 bench, one run for each of eight phases from 0 to 315
degrees, at 1.98 V and at 1.62 V) the switch stays inside the specification's
device limits and keeps every stack junction reverse-biased:

<!-- BEGIN ruggedness: generated by doc/results_table.py, do not edit -->
| Worst over eight phases | tt | slow | fast |
|---|---|---|---|
| peak drain-source, 1.98 V (V) | 1.119 at 0 deg | 1.115 at 0 deg | 1.124 at 0 deg |
| peak gate to drain or source, 1.98 V (V) | 2.562 at 0 deg | 2.576 at 0 deg | 2.566 at 0 deg |
| least junction reverse bias, 1.98 V (V) | 0.170 at 0 deg | 0.170 at 0 deg | 0.174 at 0 deg |
| least junction reverse bias, 1.62 V (V) | 0.114 at 0 deg | 0.101 at 0 deg | 0.076 at 0 deg |
<!-- END ruggedness -->

The worst phase is 0 degrees, where the ANT swing peaks near 3.3 V and the
off RX stack carries all of it. Each of that stack's gates has a capacitor to
one of its device's ends (220, 50 and 18 fF), and the two ANT-side devices
have drain-source capacitors (128 and 32 fF), so the three devices share the
swing and every gate stays near its device's midpoint. The load takes 9.4 to
10.3 dBm at VSWR 10, of which 4.8 dB is the mismatch of the load alone. The
stress benches and the tx bench run at reltol 1e-5 because a looser tolerance
drifts the deep n-wells by a numerical DC current (doc/failures.md), and
`make stress-convergence` repeats the stress benches' least margins with half
the step, reltol 1e-6 and a window 120 ns later.

### Harmonics

The harmonics delivered into the load's resistor, at 50 Ohm (tx bench) and
at each VSWR 3 phase at both supplies (stress bench), are held against the
spurious-emission limit of -30 dBm by the rows harmonics_50ohm and
harmonics_vswr3:

<!-- BEGIN harmonics: generated by doc/results_table.py, do not edit -->
| Figure | tt | slow | fast |
|---|---|---|---|
| delivered, 50 Ohm (dBm) | 14.7 | 14.6 | 14.8 |
| HD2, 50 Ohm (dBm) | -49.3 | -48.5 | -49.5 |
| HD3, 50 Ohm (dBm) | -62.5 | -58.5 | -66.6 |
| implied OIP2, 50 Ohm (dBm) | 72.7 | 71.8 | 73.0 |
| implied OIP3, 50 Ohm (dBm) | 48.6 | 46.4 | 50.7 |
| worst HD2, VSWR 3 (dBm) | -43.5 at 0 deg, 1.98 V | -43.4 at 0 deg, 1.98 V | -43.5 at 0 deg, 1.98 V |
| worst HD3, VSWR 3 (dBm) | -54.3 at 0 deg, 1.62 V | -51.9 at 0 deg, 1.62 V | -56.2 at 0 deg, 1.62 V |
<!-- END harmonics -->

HD2 is the larger harmonic everywhere, at least 13 dB under the limit. At
VSWR 10, which the limit does not cover, the stress10 runs print at most
-40.6 dBm (HD2, fast, 1.62 V, 315 degrees). The
implied intercepts assume a memoryless polynomial, under which a two-tone test
at the same power per tone gives IM2 6.02 dB above HD2 and IM3 9.54 dB above
HD3. They sit far above the reference's 43 dBm (OIP2) and 33 dBm (OIP3), and
no two-tone run was made.

## Switching

An input counts once two samples of clk agree, and the first bias edge follows
within 5 cycles (192 ns), as the seq bench checks on the RTL. The chip bench
runs the extracted switch with the sequencer's RTL through leaving reset into
isolate, every change between TX, RX and isolate, entries into sleep from RX
and isolate, and wakes from sleep into isolate, RX and TX. Its settle figure
is timed from the input edge and covers every gate, drain-source, body and
deep n-well node and the low bias line. ready_margin is the least time by
which ready follows the last of these nodes into its 10 mV band, and
ready_latency the longest time from an input edge to ready, over every change
and wake. After the wake into TX the PA's first burst starts on ready and runs
for 108 periods (120 ns), and wake_junctions is the least reverse bias of any
junction over that burst. The figures are in the performance table. Settling
is slowest at slow, where the end nodes' 30 pF and the 20 kOhm bias resistors
are both high, and a wake settles sooner than an ordinary change (1.4 to
3.1 us against 3.0 to 4.5 us), because the low bias line takes the end nodes'
charge from VDD at once.

![Entry into sleep at 75 us and a wake into TX at 82 us](mode_change.png)

The plot is the chip bench's record at tt in the last CI run: the pins, low_en
and ready, the sequencer's three gate lines, the first gate and the ANT-side
drain node of the stacks and the low bias line. At 75 us sleep turns every
stack off and low_en low, and the nodes rise to VDD. At 82 us the wake into TX
raises low_en, the first bias edge discharges the TX stack's and the shunt's
nodes into the low bias line, tx_gate rises 8 cycles later, and ready follows
127 cycles after the bias edge. The burst that starts on ready shows at ANT
as the spike at 87 us.

## Static current

The idle bench (tt, 1.8 V) simulates the sequencer as the stock flow routed it
for the macro, as the kit's extracted cells with the flow's net capacitances
lumped, with clk running at 26 MHz, together with the extracted drivers, low
bias and stacks. It runs once a mode, each from reset into its mode, and
measures 13 clock periods that open one period after the gated clock's last
edge (row idd). The sequencer's free-running synchronisers and clock gate take
most of it, and the low bias about 3.0 uA outside sleep.

<!-- BEGIN idle: generated by doc/results_table.py, do not edit -->
| Mode | idd at tt (uA) |
|---|---|
| sleep, clock running | 6.21 |
| isolate | 8.69 |
| RX | 8.69 |
| TX | 8.68 |
<!-- END idle -->

With the clock stopped in sleep the shutdown bench reads the current from a
transient after every node has settled (row shutdown, at most 0.5 uA at every
corner, and a goal of 0.1 uA at tt): 0.021, 0.046 and 0.024 uA at tt, slow and
fast.

## Area

| Block | Area (um^2) | Width x height (um) |
|---|---|---|
| antsw_macro | 237,763 | 829.6 x 286.6 |
| tx_stack | 71,073 | 166.0 x 428.1 |
| rx_stack | 48,681 | 129.3 x 376.5 |
| shunt_stack | 48,681 | 129.3 x 376.5 |
| lowbias | 12,981 | 252.0 x 51.5 |
| line_filters | 6,861 | 242.4 x 28.3 |
| driver (six placed) | 107 | 11.6 x 9.2 |

The hard macro is 0.238 mm^2 (drawn layout, `make macro`): the three stacks
along the RF edge, and the low bias, the line filters, the six drivers and
the routed sequencer in the digital region, all inside a VDD and a VSS ring. The drivers and the
sequencer sit inside a VSS guard ring away from the RF straps.

![The hard macro](macro.png)

## Crossings

The shortest benches were run once outside CI at crossings of the
specification's ranges, on the extracted stacks (README, Crossing runs). Every
row built at the time held. The least margins were settle at 4.91 us with ff devices and high
passives at -20 C, and a junction margin of 0.091 V at VSWR 3 and 1.62 V with
ss devices at -20 C.

The modes were run at the same crossings on the final design. Every chip row
held (settle at most 4.79 us, ready at least 217 ns after the last node, the
wake burst's junctions at least 0.094 V). Sleep with fast devices at 85 C
draws 2.07 uA at 1.62 V and 4.22 uA at 1.98 V, against 0.5 uA at the three
corners. The gate drivers' output pull-ups leak 1.33 uA each there, and the
case stands open (README, Crossing runs).

The stress benches were run at the same crossings after the RX stack's gate
capacitors were added. Every VSWR 3 row and the harmonics held (HD2 at most
-38.4 dBm). At VSWR 10 the device limits held (at most 2.585 V gate to drain
or source and 1.182 V drain-source, ss devices with low passives), and every
junction held but one: with ff devices and high passives at -20 C, 1.62 V and
0 degrees, the TX deep n-well goes 54 mV forward to the first p-well. That
case stands open too.
