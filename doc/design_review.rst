Design review
=============

The plan was reviewed before circuit work by reviewers who had only the
specification and the plan, and a second review of the plan followed. Each
row gives the failing case as found, its severity, what we changed, and the
run that now covers it. Figures quoted here name their run; all of them are
schematic figures until the stacks are drawn.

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
     - model_agreement at every corner; the model is not built yet and the row
       is on the pending list.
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
     - on_forward_v and hd3 on the schematic now; the extracted comparison is
       pending with the layout.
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
