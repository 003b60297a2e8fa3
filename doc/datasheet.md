# fujord-antsw datasheet

fujord-antsw is an SPDT transmit/receive antenna switch for 900 MHz NB-IoT at
the 14 dBm power class, delivered as hard IP in SKY130 bulk CMOS. A TX series
stack joins the PA to the antenna, an RX series stack joins the antenna to the
LNA, and an RX shunt stack grounds the LNA input whenever TX is on. Each stack
is three nfet_01v8 devices in deep n-well between two 30 pF MIM blocking
capacitors, biased by DC-block biasing, so the switch needs no negative rail.
A break-before-make sequencer, clocked by the radio's 26 MHz reference, orders
the gate and bias edges. The board adds one 16 nH inductor with a Q of at
least 30 from ANT to ground.

## Pins

| Pin | Direction | Description |
|---|---|---|
| ANT | inout | antenna, 50 Ohm, DC-free, 16 nH to ground on the board |
| TX | input | from the PA, 50 Ohm, DC-free |
| RX | output | to the LNA, 50 Ohm, DC-free |
| VDD | supply | 1.62 to 1.98 V |
| VSS | supply | ground |
| tx_en, rx_en, sleep | input | 1.8 V logic, asynchronous to clk |
| clk | input | 26 MHz radio reference |
| rst_n | input | asynchronous active-low reset, released on clk |

## Modes

| Mode | Inputs | TX series | RX series | RX shunt |
|---|---|---|---|---|
| TX | tx_en=1, sleep=0 (rx_en ignored) | on | off | on |
| RX | tx_en=0, rx_en=1, sleep=0 | off | on | off |
| Isolate | tx_en=0 and rx_en=0, or sleep=1, or rst_n=0 | off | off | on |

An input counts once two samples of clk agree, and the first bias edge follows
within 5 cycles (192 ns). On a mode change every bias line moves at once and
the series gate that turns off falls at once. The series gate that turns on
rises 8 cycles (308 ns) later. The shunt turns on with the change into TX and
turns off 8 cycles after TX ends, so it conducts before and after TX. sleep
and rst_n force isolate without a clock.

## Operating conditions

| Condition | Value |
|---|---|
| supply | 1.62 to 1.98 V |
| temperature | -20 to 85 C |
| frequency | 900 MHz band (loss curves below from 600 MHz to 1.2 GHz) |
| PA power delivered to ANT | 14 dBm for the rows below, at most the power limit under Power handling |
| antenna load | 50 Ohm for the loss rows, VSWR 3 at any phase for the stress and junction rows |
| PA port in RX mode | 50 Ohm |
| clk | 26 MHz, running in every mode |

The PA may drive only once the switch has settled after tx_en rises, that is
5 us later. In the chip bench at tt the TX stack starts to conduct 0.29 us
after its bias edge, while its drains and sources are still at 1.04 V, and the
off RX stack's ANT-side node has reached only 1.59 V of its 1.8 V. PA power in
the first microseconds can therefore drive junctions forward. tx_en must fall only after the PA has stopped,
because the TX stack turns off at once and would face the PA's open-circuit
swing. In RX mode the PA port must present 50 Ohm (or a PA that is off but
terminated), because the off TX stack passes about 2% of the received power
into it, and the RX loss figures assume that termination.
