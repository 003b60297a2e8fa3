Design review
=============

The plan was reviewed before circuit work by reviewers who had only the
specification and the plan, and a second review of the plan followed. Each
row gives the failing case as found, its severity, what we changed, and the
run that now covers it. Figures quoted here name their run. Rows 1 to 11 quote
schematic figures from before the stacks were drawn; rows 12 to 21 quote the
extracted stacks unless they say otherwise. Rows 22 to 43 come from the
reviews of the work planned beyond the specification and quote the drawn
macro, and a row whose part is not built yet says so. Row 44 is a fault
found later on the drawn macro.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The model network had no resistive loss. The TX stack's gate, body and
       bias resistors dissipate 0.18 to 0.27 dB at full swing, more than the
       0.2 dB agreement row.
     - blocks model agreement
     - The model must take every node's resistors to AC ground from .op and
       .ac block runs at the corner, never from the loss it is compared with.
     - model_agreement at every corner. The model's network carries every
       resistor as a conductance from the block runs, and its resistor line
       is 0.19 to 0.25 dB of the TX loss (datasheet, TX loss budget).
   * - 2
     - A free-running sequencer at 26 MHz takes 9 to 15 uA, and d_cosim logic
       draws no supply current, so the idle figure would have passed falsely.
     - blocks idd
     - Only the synchronisers and the clock gate run on the free clock, the
       rest sits behind sky130_fd_sc_hd__dlclkp. The idle bench simulates the
       synthesised netlist as the kit's cell transistors with clk running.
     - idd on the idle bench.
   * - 3
     - The RX loss budget used 10 log for a voltage ratio and a slow factor of
       1.33, which put RX at 1.89 dB at slow against 1.8 dB.
     - blocks rx_il at slow
     - RX stack 5 Ohm and TX stack 2.5 Ohm at tt, slow factor 1.6 in every
       R_on line. The RX devices are 460 um each.
     - rx_il and tx_il at every corner.
   * - 4
     - At VSWR 3 the ANT peak reaches 2.8 V across the off RX stack, and its
       resistors to AC ground pull the ANT-side gate off its midpoint, giving
       1.5 V drain-source and 2.9 V gate-to-drain.
     - blocks stress_gate
     - Feed-forward capacitors in the RX stack, sized in the stress bench:
       100 fF across M1, 60 fF across M2, 160 fF drain-gate on M1. Without
       them an exploration deck (ideal bias sources, phase 0, tt) gave 1.59 V
       and 3.03 V; with them the stress bench gives about 1.0 V and 2.5 V.
     - stress_vds, stress_gate and stress_vds_mismatch.
   * - 5
     - The junctions of an on stack sit at zero DC bias, and the body's
       tracking error drives them forward at full swing (0.2 V at tt in an
       exploration deck with ideal bias sources and no bootstrap).
     - risks the junction requirement
     - Body bootstrap capacitors of 3 pF from each TX body to its drain and
       source. Off-stack junctions are held reverse-biased, on-stack junctions
       within 0.1 V forward, and the datasheet states that on-stack junctions
       are zero-biased.
     - the project's rows tx.off_margin_v and tx.on_forward_v; stress prints
       both at VSWR 3.
   * - 6
     - Magic extracts deep n-well capacitance as a linear 120 aF/um^2 with no
       sidewall, while the kit's diodes give 183 to 295 aF/um^2 plus
       perimeter, so extraction would under-state body tracking error.
     - risks junction and HD3 figures
     - The schematic carries the kit's pw2dn and ps2dn diodes at the
       estimated drawn areas and perimeters. Extraction is compared with them
       once the stacks are drawn.
     - The drawn stacks: Magic gives about half the pw2dn capacitance and
       about the ps2dn capacitance (README, Layout). The simulated netlists
       keep the kit's diodes and drop Magic's well capacitors.
   * - 7
     - Every finger extracted and long transients would take about 7 CPU-hours
       in CI.
     - blocks CI on 2 cores
     - Transients start from the operating point and run 12 periods; the
       chip bench sets 10 ps breakpoints only inside its RF windows; P0.1dB will
       come from the model; faults aim at short benches.
     - CI wall time, recorded in the README.
   * - 8
     - The settling budget left out cap high, so tau is 0.83 us at slow and
       the last node settles at about 4.4 us.
     - risks settle
     - Budget restated with cap high; end-node extra capacitance held to 2 pF.
     - settle at every corner on the chip bench.
   * - 9
     - With both enables high during a burst the plan decoded isolate and
       turned TX off under PA drive.
     - risks stress
     - tx_en wins over rx_en, and an input counts only once equal in two
       samples.
     - seq bench cases for rx_en rising during TX and for one-cycle glitches;
       the chip bench holds rx_en high through a TX segment.
   * - 10
     - sleep passed through the synchroniser, so a stopped reference left the
       switch in its last mode.
     - minor
     - sleep forces isolate asynchronously, as rst_n does, and is released
       synchronously.
     - seq bench stopped-clock case and reset test.
   * - 11
     - Second review: neither the netlists nor the loss budget held metal and
       via resistance in the RF path. In 50 Ohm each series Ohm costs about
       0.087 dB, and 3.5 Ohm would use the whole RX margin at slow.
     - risks tx_il and rx_il
     - The top assembly carries 0.55 Ohm at each stack end (1.1 Ohm a path),
       estimated from a 20 um met4 strap of about 6 squares, the capacitor
       plate and the finger straps. The loss budget has a line for it. Once
       the stacks are drawn the value is recalculated from the drawn strap
       geometry, because extraction is capacitance only.
     - tx, rx and chip benches, which all use the top assembly. The rx bench
       gave 1.289 dB at tt and 1.460 dB at slow with the wiring, and 1.193 dB
       and 1.364 dB in a copy with the wiring set to 1 mOhm.
   * - 12
     - Review after the first landing: the tx deck at tt gave IL from 0.728 to
       0.767 dB, HD3 from -61.5 to -70.1 dBc and on_forward from 0.022 to
       0.060 V as the window, step and reltol changed.
     - risks hd3, the junction rows and model agreement
     - tx and stress measure the last four periods of 108 (116 to 120 ns),
       with 2 ps breakpoints inside the window and a 4 ps limit before it.
       Most of the spread came from the kit's pw2dn card, whose series
       resistance ngspice scales to about 1 pOhm, so the solver cut its step
       at every RF peak. The top assembly now uses the kit's noresistor
       variant of that card with the corner's capacitance parameters.
     - ``make convergence`` (tx at tt on the extracted stacks): half the step,
       reltol 1e-4 and a 236 to 240 ns window moved IL by at most 0.0002 dB,
       HD3 by at most 0.04 dB and every junction figure by at most 1.7 mV.
   * - 13
     - At VSWR 3, fast, 1.98 V, an on-stack junction went 0.11 to 0.14 V
       forward at steady state, with no row on it.
     - breaks the junction requirement
     - Rows stress_on_forward and stress_off_margin beside the tx rows, and
       the low on-state bias of row 18. With the converged benches the
       forward figure without that bias was 0.034 V at fast (schematic
       stacks), so most of the 0.11 to 0.14 V was numerical.
     - junctions_vswr, junctions_vswr_mismatch, stress_on_forward and
       stress_off_margin on the extracted stacks at every corner.
   * - 14
     - The 40 nH inductor resonates the ANT capacitance near 730 MHz.
     - costs 0.05 dB and 7 dB of return loss
     - The match bench reads the capacitance at ANT in TX mode on the
       extracted stacks. It was 1.92 pF at tt (16.3 nH), and 2.05 pF (15.2 nH)
       once the TX well capacitor of row 15 was added. spice/match.spice holds
       15 nH with a Q of 30, one value that every bench and the model read. At
       tt the small-signal TX loss went from 0.724 dB (40 nH) to 0.661 dB, and
       the TX return loss from 14.7 dB to 23.8 dB.
     - the match bench at every corner (return loss at TX, RX and ANT),
       tx_il and rx_il.
   * - 15
     - Power handling ends near 20 dBm, where the off RX stack's ANT-side
       junction goes forward.
     - blocks a truthful P0.1dB
     - On the extracted stacks the first junction to go forward was the TX
       stack's deep n-well to substrate, at 18.6 dBm delivered at tt and
       17.5 dBm at slow. A 450 fF MIM from the TX deep n-well to VSS moved
       the limit to 21.2 and 20.3 dBm, set by b1 to the deep n-well.
     - the recorded power sweep (make power-sweep, 21.25 dBm at tt and
       20.38 dBm at slow on the drawn macro), p01db_stretch from the model, and the
       row junctions_vswr_low_supply, which the same capacitor made pass.
   * - 16
     - In RX mode the off TX stack passes about 2% of the received power into
       a 50 Ohm PA port.
     - minor
     - Stated in the README with the PA-port termination that the rx bench
       assumes (50 Ohm). The topology has no TX shunt by design.
     - the rx bench, whose TX port stays 50 Ohm.
   * - 17
     - A stack schematic holding the kit's well diodes cannot pass LVS.
     - blocks the drawn stacks
     - Bodies and deep n-well are stack ports; the diodes sit in the top
       assembly at the drawn areas and perimeters, and the finger merge drops
       Magic's well capacitors so each well is counted once.
     - LVS of tx_stack, rx_stack and shunt_stack, and the junction rows.
   * - 18
     - The junction requirement had been held as 0.1 V forward, though a low
       on-state level fits the budgets.
     - restores a requirement
     - The TX and shunt bias lines return to a regulated level of about
       0.2 V (the lowbias leaf: divider reference, error amplifier, NMOS sink
       and 10 pF on the line), within idd and settle.
     - junctions, junctions_vswr and junctions_vswr_mismatch; idd and settle.
   * - 19
     - Converged RF benches might not fit CI's 30 minutes.
     - risks CI time
     - With the noresistor well diodes a converged tx run takes about 28 s of
       CPU and a stress run (four phases) about a minute at tt, on the
       extracted stacks with merged fingers.
     - CI wall time and the README's table of bench CPU time.
   * - 20
     - The model's power limit had no source at each corner.
     - blocks comp and model agreement
     - The model bench finds the limit at each corner from the stacks' .op
       levels and .ac transfers from ANT to every junction. Because the
       transistor sweep found a TX well junction first, the limit takes in
       every junction in TX mode, not only the off RX stack's. The model's
       limit is 0.49 dB (tt) and 0.48 dB (slow) under the sweep's.
     - p01db_stretch (comp bench) and the model bench at every corner, and
       the recorded power sweep.
   * - 21
     - Work on extracted stacks had been asked for before the stacks were
       drawn.
     - order of the work
     - The stacks were drawn and the junction rows closed on them first. The
       inductor and the power sweep go with the model.
     - the order of the work itself.
   * - 22
     - At fast, 1.98 V, 15.4 dBm available and VSWR 10 at 0 degrees, the off
       RX stack's ANT-side gate to drain peaks at 2.624 V against 2.6 V.
     - breaks the device limit at VSWR 10
     - A stress bench at VSWR 10 over eight phases at every corner. The RX
       stack's drain-source capacitors re-sized (128 and 32 fF) and a
       capacitor added from each of its gates to one of the device's ends
       (220, 50 and 18 fF), drawn in layout/stacks.tcl.
     - stress10_vds, stress10_gate and stress10_junctions on the stress10
       bench, eight phases at every corner (datasheet, Ruggedness), and
       make stress-convergence.
   * - 23
     - With the clock stopped, sleep draws 2.82 uA at tt, nearly all of it the
       low bias, in the state where the wearable spends its life.
     - costs battery life
     - Sleep as shutdown, with the low bias off and its line at VSS, and
       every stack off with its drains and sources at VDD.
     - shutdown at every corner (shutdown bench, clock stopped: 0.021, 0.046
       and 0.024 uA at tt, slow and fast) and shutdown_goal at tt.
   * - 24
     - The PA is timed only by the datasheet's conditions, and the TX stack
       conducts 0.29 us after its bias edge with its nodes still at 1.04 V.
     - risks junctions in the first burst
     - A ready output, timed by a count and checked against the last node's
       settling.
     - ready_margin and ready_latency on the chip bench at every corner; the
       seq bench and the sequencer's model bench on the RTL.
   * - 25
     - Nothing holds TX off while the low bias starts after power-up (12.7 to
       18.7 us).
     - risks junctions after power-up
     - First planned as a wake count; replaced by rows 39 and 40. The low bias
       runs in reset, and leaving reset or sleep is an ordinary mode change.
     - settle, ready_margin and wake_junctions on the chip bench's wakes.
   * - 26
     - The settle figure leaves out the bodies, the deep n-wells and the
       low-bias line.
     - weakens settle and ready
     - Add them to the chip bench's settle figure.
     - settle on the chip bench, which lists every body, deep n-well and the
       low bias line beside the gates and drain-source nodes.
   * - 27
     - The drivers, the low bias and the sequencer were not drawn, the RF
       joins were a 0.1 Ohm allowance, and there was no macro layout or LEF.
     - blocks hand-over as a hard macro
     - The driver and the low bias are drawn with configurations of their own,
       and layout/macro.tcl assembles the macro with every wire drawn. The
       joins' resistance comes from the drawn met3 straps (0.006 to 0.05 Ohm
       a join) and their capacitance from Magic's extraction (46.5, 64.7 and
       86.2 fF at TX, ANT and RX, make strap-caps).
     - driver.toml, lowbias.toml and antsw_macro.toml (DRC in both decks, LVS
       with the sequencer's cells, LEF, macro_area and macro_isolation), and
       every row of antsw.toml with all leaves extracted.
   * - 28
     - A 1 us TX turn-off guard would start every TX exit late and break the
       5 us settle row.
     - breaks settle
     - No turn-off guard. The PA stops before tx_en falls.
     - the datasheet's conditions; settle.
   * - 29
     - sleep and rst_n force isolate without a clock, so raising either under
       PA drive opens TX into the PA's swing.
     - risks the off TX stack
     - The datasheet requires the PA off before tx_en falls, before sleep
       rises and before rst_n falls.
     - the datasheet's conditions for all three; the seq bench's cases of
       sleep and reset in every state, and the model bench's PA, which stops
       before each.
   * - 30
     - A ready that falls only on the clock stays high for 115 to 192 ns after
       an input asks for another mode, and one cleared by a raw pin alone
       would stay low after a rejected glitch.
     - risks a PA burst into the wrong mode
     - ready is ready_q gated by the raw pins decoding to the held mode, and
       by the second synchroniser stage, so that a pin that returns after two
       samples cannot raise it ahead of a mode change (doc/failures.md).
     - the seq bench's glitch and two-sample cases and its ready monitors;
       ready_latency.
   * - 31
     - With the planned wake count the idle bench would measure TX inside the
       count and never reach RX.
     - risks a false idd
     - No wake count (row 40). The idle bench runs once a mode and measures
       13 periods that open one period after the gated clock's last edge.
     - idd, one run a mode at tt.
   * - 32
     - The idle bench simulated one clock buffer with no wire load, while the
       macro places the flow's routed tree (eleven clkbuf_8, five on the free
       clock).
     - risks idd
     - The tree builder takes the gated clock alone and one clkbuf_1 drives
       the free clock's seven sinks. The idle bench simulates the routed
       netlist with the flow's clock-net capacitance (6.3 and 18.0 fF) as
       lumped capacitors. The macro's LVS netlist generator drops those
       capacitors, the well diodes and the lumped wiring.
     - idd on the idle bench (9.21 uA at tt), and the macro's LVS.
   * - 33
     - At slow, 1.62 V and VSWR 10 the TX deep n-well goes 64 mV forward to
       the substrate.
     - breaks the junction requirement at VSWR 10
     - None in the circuit. The forward bias came from the solver: at
       reltol 1e-5 the same point keeps 0.10 V of reverse bias, and the
       stress benches now run at that tolerance (doc/failures.md).
     - stress10_junctions at 1.62 V and 1.98 V on the stress10 bench, and
       make stress-convergence.
   * - 34
     - The routed sequencer costs about 2 s of one core a clock cycle, so the
       idle bench through a 640-cycle wake ran past the tool's time-out.
     - blocks idd and CI time
     - No wake count, one idle run a mode, at most 600 s a run.
     - the README's run-time table from the last CI run.
   * - 35
     - The power sweep and load-pull records predate the macro, and put the
       first forward junction 0.6 dB too high.
     - stale records
     - Both records rerun on the current netlists.
     - doc/power_sweep.md and doc/load_pull.md, and the model's power limit
       beside them in the README.
   * - 36
     - The idle current moves by up to 4% with the integration method.
     - risks idd
     - A convergence record of the idle current.
     - make idle-convergence, recorded in the README.
   * - 37
     - .ci/run installed pytest with pip into the first python3, which the
       distribution's Python refuses.
     - blocks CI off this image
     - .ci/run makes a virtual environment of the first python3 and installs
       pytest and numpy there.
     - CI from a clean clone with nothing beside it and Debian's Python 3.13
       first on PATH.
   * - 38
     - The datasheet said that the drivers and the low bias stay schematic.
     - wrong document
     - Corrected.
     - the datasheet's performance section.
   * - 39
     - A wake into isolate from a low bias line at VSS needs 9 to 12 us,
       because only the keep-alive lifts the shunt's nodes.
     - breaks settle on the wake
     - Reset and sleep leave the shunt off with its nodes at VDD, so the
       first bias edge lifts the line.
     - settle and ready_margin on the chip bench's wake into isolate and its
       release from reset.
   * - 40
     - A wake count holds every wake's first bias edge back and costs 460 to
       590 clock cycles in every idle run.
     - breaks settle and the budget
     - No wake count.
     - settle, ready_latency and the run-time table.
   * - 41
     - Idle windows keyed to ready print nothing in sleep and after reset
       into isolate, and hold the gated clock's last edge in RX and TX.
     - risks a false or missing idd
     - The window opens one period after the gated clock's last edge (in
       sleep once the low bias line is at VSS), and the run prints no figure
       if the gated clock or a line moves inside it.
     - idd.
   * - 42
     - A stress deck that took the phase as a parameter would run one of the
       four phases that the locked rows name.
     - weakens the stress rows
     - benches/stress.sp keeps its four-phase loop.
     - stress_vds, stress_gate and the junction rows.
   * - 43
     - make table failed on a fresh clone, because it built no layout.
     - blocks the README's main command
     - Every target builds what its run needs.
     - tests/test_make_table.py, which runs make table in a clean clone.
   * - 44
     - Driver output drain junctions were unmeasured; the TX gate driver's
       went 61 mV forward at 14 dBm.
     - breaks reverse bias
     - RC line filters on the lines held at a rail; 1 to 4 mV forward remain.
     - driver_junctions and driver_junctions_vswr, pending.
