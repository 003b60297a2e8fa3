`timescale 1ns / 1ps

module antsw_seq_tb;

  localparam real Period        = 38.46;  // 26 MHz
  localparam real DeadTime      = 8 * Period;
  localparam real ReadyTime     = 127 * Period;
  localparam real Tolerance     = 0.5;
  localparam real Follow        = 0.001;  // ns for the combinational outputs to follow the pins
  localparam int  LatencyCycles = 5;
  localparam int  QuietCycles   = 20;

  typedef enum logic [2:0] {Isolate, Transmit, Receive, Reset, Sleep} mode_t;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n, tx_en, rx_en, sleep;
  logic tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias, low_en, ready;
  logic pa_on = 1'b0;       // TX drive of the random traffic
  bit   pa_allowed = 1'b0;

  int    failures = 0;
  int    unknowns = 0;
  int    seed = 26;
  string case_name;

  antsw_seq dut (.*);

  // CLOCK
  always #(Period / 2) clk = clock_running ? ~clk : 1'b0;

  // REPORTING
  function automatic logic [6:0] outputs();
    return {tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias, low_en};
  endfunction

  // Icarus mis-reports $isunknown on a function result, so take a copy first.
  function automatic bit unknown_outputs();
    logic [7:0] now = {outputs(), ready};
    return $isunknown(now);
  endfunction

  function automatic logic [6:0] levels(input mode_t mode);
    case (mode)
      Transmit: return 7'b10_01_10_1;
      Receive:  return 7'b01_10_01_1;
      Isolate:  return 7'b01_01_10_1;
      Reset:    return 7'b01_01_01_1;
      default:  return 7'b01_01_01_0;
    endcase
  endfunction

  function automatic logic [2:0] biases(input logic [6:0] lines);
    return {lines[5], lines[3], lines[1]};
  endfunction

  function automatic bit operating(input mode_t mode);
    return mode == Isolate || mode == Transmit || mode == Receive;
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s at %0.2f ns", case_name, what, $realtime);
  endtask

  task automatic unknown(input string where);
    unknowns++;
    $display("UNKNOWN %s: %s, outputs %b ready %b at %0.2f ns", case_name, where, outputs(), ready, $realtime);
  endtask

  // Mode that the pins ask for
  function automatic mode_t expected_mode();
    if (sleep !== 1'b0) return Sleep;
    if (rst_n !== 1'b1) return Reset;
    if (tx_en)          return Transmit;
    if (rx_en)          return Receive;
    return Isolate;
  endfunction

  // SAFETY MONITORS
  realtime tx_fall = -1.0e9, rx_fall = -1.0e9, sh_rise = -1.0e9, bias_edge = -1.0e9;
  realtime ready_rise = -1.0e9, pins_changed = 0.0;
  int      output_events = 0;
  int      gated_pulses = 0;
  int      ready_falls = 0;
  bit      watch_unknowns = 1'b0;
  bit      ready_wrong = 1'b0;

  always @(tx_gate, rx_gate, sh_gate) begin
    if (tx_gate === 1'b1 && rx_gate === 1'b1) fail("tx_gate and rx_gate both high");
    if (tx_gate === 1'b1 && sh_gate !== 1'b1) fail("tx_gate high while sh_gate is not high");
  end

  always @(tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias, low_en, ready)
    if (watch_unknowns && unknown_outputs()) unknown("output went unknown");

  // low_en follows the sleep pin, glitches included, and has a monitor of its own.
  always @(tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias) output_events++;

  always @(tx_bias, rx_bias, sh_bias) bias_edge = $realtime;
  always @(negedge tx_gate) tx_fall = $realtime;
  always @(negedge rx_gate) rx_fall = $realtime;
  always @(posedge sh_gate) sh_rise = $realtime;
  always @(posedge ready) ready_rise = $realtime;
  always @(negedge ready) ready_falls++;
  always @(tx_en, rx_en, sleep, rst_n) pins_changed = $realtime;

  // Every bias edge lands on a whole mode, the all-off state included.
  always @(tx_bias, rx_bias, sh_bias) begin
    #(Follow);
    if (!$isunknown({tx_bias, rx_bias, sh_bias}) &&
        {tx_bias, rx_bias, sh_bias} != 3'b010 && {tx_bias, rx_bias, sh_bias} != 3'b101 &&
        {tx_bias, rx_bias, sh_bias} < 3'b110)
      fail($sformatf("bias lines %b belong to no mode", {tx_bias, rx_bias, sh_bias}));
  end

  // A gate moves with a bias edge or the dead time after it. The bias lines
  // may move later in the same time step, so each check waits a moment.
  task automatic gate_edge(input string gate, input bit rising, input bit series);
    realtime now = $realtime, delay;
    bit      at_bias, after_dead, all_off;
    #(Follow);
    delay = now - bias_edge;
    at_bias = delay < Tolerance;
    after_dead = delay > DeadTime - Tolerance && delay < DeadTime + Tolerance;
    all_off = {tx_bias, rx_bias, sh_bias} === 3'b111;
    if (series && rising && !after_dead)
      fail($sformatf("%s rose %0.2f ns after the last bias edge, not T_d", gate, delay));
    if (rising != series && !at_bias)
      fail($sformatf("%s %s %0.2f ns after the last bias edge, not with it", gate, rising ? "rose" : "fell", delay));
    if (!series && !rising && !after_dead && !(at_bias && all_off))
      fail($sformatf("sh_gate fell %0.2f ns after the last bias edge, neither T_d nor into reset or sleep", delay));
  endtask

  always @(posedge tx_gate) begin
    if ($realtime - rx_fall < DeadTime - Tolerance)
      fail($sformatf("tx_gate rose %0.2f ns after rx_gate fell", $realtime - rx_fall));
    if ($realtime - sh_rise < DeadTime - Tolerance)
      fail($sformatf("tx_gate rose %0.2f ns after sh_gate rose", $realtime - sh_rise));
    gate_edge("tx_gate", 1'b1, 1'b1);
  end

  always @(posedge rx_gate) begin
    if ($realtime - tx_fall < DeadTime - Tolerance)
      fail($sformatf("rx_gate rose %0.2f ns after tx_gate fell", $realtime - tx_fall));
    gate_edge("rx_gate", 1'b1, 1'b1);
  end

  always @(negedge sh_gate) begin
    if ($realtime - tx_fall < DeadTime - Tolerance && {tx_bias, rx_bias, sh_bias} !== 3'b111)
      fail($sformatf("sh_gate fell %0.2f ns after tx_gate fell", $realtime - tx_fall));
    gate_edge("sh_gate", 1'b0, 1'b0);
  end

  always @(negedge tx_gate) gate_edge("tx_gate", 1'b0, 1'b1);
  always @(negedge rx_gate) gate_edge("rx_gate", 1'b0, 1'b1);
  always @(posedge sh_gate) gate_edge("sh_gate", 1'b1, 1'b0);

  // READY MONITOR
  // ready may be high only while the lines hold the mode that the pins ask
  // for and no count runs. Each violation counts once until it clears.
  task automatic check_ready();
    mode_t asked = expected_mode();
    string what = "";
    if (ready === 1'b1) begin
      if (!operating(asked))
        what = $sformatf("ready high in %s", asked.name());
      else if (outputs() !== levels(asked))
        what = $sformatf("ready high with lines %b while the pins ask for %s", outputs(), asked.name());
      else if ($realtime - bias_edge < ReadyTime - Tolerance)
        what = $sformatf("ready high %0.2f ns after the last bias edge", $realtime - bias_edge);
      else if (dut.count !== 7'd0)
        what = $sformatf("ready high while the count is at %0d", dut.count);
    end
    if (what != "" && !ready_wrong) fail(what);
    ready_wrong = what != "";
  endtask

  always @(ready, tx_en, rx_en, sleep, rst_n, tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias, clk) begin
    #(Follow);
    check_ready();
  end

  // ready falling is the PA's stop signal, so it may fall only with a pin, or
  // on the falling clock edge that takes a pin's sample into the second
  // synchroniser stage.
  realtime clk_fall = -1.0e9;

  always @(negedge clk) clk_fall = $realtime;

  always @(negedge ready) begin : ready_fall
    realtime now;
    now = $realtime;
    #(Follow);
    if (watch_unknowns && now - pins_changed > Follow &&
        !(now - clk_fall < Follow && now - pins_changed < Period + Tolerance))
      fail($sformatf("ready fell %0.2f ns after the last input change", now - pins_changed));
  end

  // The count ends no earlier than 127 cycles after the last bias edge, and
  // later only while a sample of another mode is in the synchroniser.
  always @(posedge dut.ready_q)
    if ($realtime - bias_edge < ReadyTime - Tolerance)
      fail($sformatf("ready_q rose %0.2f ns after the last bias edge, under 127 cycles", $realtime - bias_edge));

  // Pins held still for the latency and the count leave ready high.
  always @(posedge clk)
    if (watch_unknowns && operating(expected_mode()) && ready !== 1'b1 &&
        $realtime - pins_changed > (LatencyCycles + 127) * Period + Tolerance)
      fail($sformatf("ready still low %0.2f ns after the last input change", $realtime - pins_changed));

  always @(sleep, low_en) begin
    #(Follow);
    if (watch_unknowns && low_en !== ~sleep) fail($sformatf("low_en %b with sleep %b", low_en, sleep));
  end

  always @(posedge dut.gated_clk) begin
    gated_pulses++;
    if (rst_n === 1'b0 || sleep === 1'b1) fail("gated clock pulse in reset or sleep");
  end

  // STIMULUS HELPERS
  `include "antsw_traffic.svh"

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic check_mode(input mode_t mode, input string where);
    if (unknown_outputs()) unknown(where);
    else if (outputs() !== levels(mode))
      fail($sformatf("%s: lines %b, expected %b (%s)", where, outputs(), levels(mode), mode.name()));
  endtask

  function automatic mode_t mode_of(input logic tx, input logic rx);
    if (tx) return Transmit;
    if (rx) return Receive;
    return Isolate;
  endfunction

  function automatic string name_of(input mode_t mode);
    return mode.name();
  endfunction

  task automatic wait_until(input realtime moment);
    if (moment > $realtime) #(moment - $realtime);
  endtask

  // Waits for the first bias edge after start and checks the latency and,
  // unless any mode will do, that the edge goes straight to the mode asked for.
  task automatic check_latency(input realtime start, input mode_t mode, input bit any_mode = 1'b0);
    while (bias_edge < start && $realtime - start < 2 * LatencyCycles * Period) #0.1;
    if (bias_edge < start) begin
      fail($sformatf("no bias edge after the input change to %s", mode.name()));
      return;
    end
    if (bias_edge - start > LatencyCycles * Period)
      fail($sformatf("first bias edge %0.2f ns after the input change", bias_edge - start));
    #(Follow);
    if (!any_mode && biases(outputs()) !== biases(levels(mode)))
      fail($sformatf("first bias edge went to %b, not %s", biases(outputs()), mode.name()));
  endtask

  // ready must rise exactly 127 cycles after the last bias edge.
  task automatic expect_ready();
    realtime last_edge = bias_edge;
    while (ready !== 1'b1 && $realtime < last_edge + ReadyTime + 2 * Period) @(posedge clk);
    if (ready !== 1'b1) fail($sformatf("ready not high %0.2f ns after the last bias edge", $realtime - last_edge));
    else if (bias_edge != last_edge) fail("a bias edge during the ready count");
    else if (ready_rise - last_edge < ReadyTime - Tolerance || ready_rise - last_edge > ReadyTime + Tolerance)
      fail($sformatf("ready rose %0.2f ns after the last bias edge, not 127 cycles", ready_rise - last_edge));
  endtask

  // Once every count has ended nothing moves and the gated clock is quiet.
  task automatic settle(input mode_t mode);
    int pulses = gated_pulses, events = output_events, falls = ready_falls;
    cycles(QuietCycles);
    check_mode(mode, "settled");
    if (gated_pulses != pulses) fail($sformatf("%0d gated clock pulses after the count ended", gated_pulses - pulses));
    if (output_events != events) fail($sformatf("%0d output events after the count ended", output_events - events));
    if (ready_falls != falls || ready !== 1'b1) fail("ready did not stay high once settled");
  endtask

  task automatic apply(input logic tx, input logic rx);
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    tx_en = tx;
    rx_en = rx;
  endtask

  task automatic change_mode(input string name, input logic tx, input logic rx, input mode_t from);
    realtime start;
    case_name = name;
    check_mode(from, "before the change");
    apply(tx, rx);
    start = $realtime;
    check_latency(start, mode_of(tx, rx));
    expect_ready();
    settle(mode_of(tx, rx));
  endtask

  // Holds for a while and checks that no output moved.
  task automatic expect_quiet(input int count, input mode_t mode);
    int events = output_events;
    cycles(count);
    if (output_events != events) fail($sformatf("%0d output events where none were expected", output_events - events));
    check_mode(mode, "after the quiet period");
  endtask

  task automatic flip(input int line);
    case (line)
      0: tx_en = ~tx_en;
      1: rx_en = ~rx_en;
      2: sleep = ~sleep;
      default: rst_n = ~rst_n;
    endcase
  endtask

  // A pulse shorter than one period. Over a falling clock edge the
  // synchroniser takes one sample of it, which the filter rejects. ready comes
  // back with the pin, drops again while the sample is in the second stage,
  // and is back for good within 3 cycles. Between falling edges the
  // synchroniser never sees it, and ready comes back with the pin. Nothing
  // else moves.
  task automatic glitch(input string name, input int line, input mode_t mode, input bit sampled);
    realtime width, lead, back;
    int      falls;
    bit      asks_other;
    case_name = $sformatf("%s, %s", name, sampled ? "over a falling edge" : "between falling edges");
    if (ready !== 1'b1) fail("ready low before the glitch");
    falls = ready_falls;
    @(negedge clk);
    if (sampled) begin
      width = random_delay(3.0, Period - 2.0);
      lead = random_delay(1.0, width - 1.0);
      #(Period - lead);
    end else begin
      lead = random_delay(1.0, Period - 6.0);
      width = random_delay(1.0, Period - lead - 2.0);
      #(lead);
    end
    flip(line);
    #(Follow);
    asks_other = expected_mode() != mode;
    if (asks_other && ready !== 1'b0) fail("ready did not fall with the glitch");
    if (!asks_other && ready !== 1'b1) fail("ready fell on a pin that asks for no other mode");
    #(width - Follow);
    flip(line);
    back = $realtime;
    #(Follow);
    if (asks_other && sampled) begin
      #(3 * Period);
      if (ready !== 1'b1) fail("ready not back 3 cycles after the glitch");
    end else if (ready !== 1'b1) fail("ready did not come back when the glitch ended");
    expect_quiet(6, mode);
    settle(mode);
    if (ready_falls - falls > (asks_other ? 1 + sampled : 0) || ready_falls - falls < asks_other)
      fail($sformatf("ready fell %0d times", ready_falls - falls));
  endtask

  // A pulse over exactly two falling edges, which the filter takes. The pin
  // is back before the change is made, so the sequencer leaves the mode and
  // returns, and ready must stay low until the count after the return.
  task automatic long_pulse(input string name, input int line, input mode_t mode);
    realtime lead;
    int      falls;
    bit      asks_other;
    case_name = name;
    falls = ready_falls;
    @(negedge clk);
    lead = random_delay(1.0, 5.0);
    #(Period - lead);
    flip(line);
    #(Follow);
    asks_other = expected_mode() != mode;
    #(Period + lead + random_delay(1.0, Period - lead - 2.0) - Follow);
    flip(line);
    if (asks_other) begin
      #(2 * LatencyCycles * Period);
      expect_ready();
    end else expect_quiet(6, mode);
    settle(mode);
    if (ready_falls != falls + asks_other) fail($sformatf("ready fell %0d times", ready_falls - falls));
  endtask

  // sleep or rst_n asserted at a random point of the cycle. Every stack and
  // ready go off at once; the lines stay put while it is held.
  task automatic assert_off(input bit by_sleep);
    int pulses;
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    if (by_sleep) sleep = 1'b1;
    else rst_n = 1'b0;
    #(Follow);
    check_mode(expected_mode(), "at once");
    if (ready !== 1'b0) fail("ready high at once after the assertion");
    pulses = gated_pulses;
    expect_quiet(10, expected_mode());
    if (gated_pulses != pulses) fail("gated clock pulses while off");
  endtask

  // Released away from the falling edge, whose timing the release is
  // checked against
  task automatic release_off(input bit by_sleep);
    @(posedge clk);
    #(random_delay(0.5, Period / 2 - 1.0) + ($unsigned($random(seed)) % 2) * (Period / 2 + 0.5));
    if (by_sleep) sleep = 1'b0;
    else rst_n = 1'b1;
  endtask

  // One of sleep and rst_n asserted, then the other, and the first released:
  // the switch stays off until the second goes too.
  task automatic both_off(input string name, input bit sleep_first, input logic tx, input logic rx,
                          input mode_t to);
    mode_t held;
    case_name = name;
    held = sleep_first ? Reset : Sleep;
    assert_off(sleep_first);
    assert_off(~sleep_first);
    release_off(sleep_first);
    #(Follow);
    check_mode(held, $sformatf("%s released in %s", sleep_first ? "sleep" : "reset", held.name()));
    expect_quiet(8, held);
    tx_en = tx;
    rx_en = rx;
    release_off(~sleep_first);
    check_latency($realtime, to);
    expect_ready();
    settle(to);
  endtask

  // Off, then back into the mode that the pins ask for on release. The
  // release takes two falling edges, then the filter one gated edge for
  // isolate and two for a pin that the synchroniser has still to confirm.
  task automatic off_and_back(input string name, input bit by_sleep, input logic tx, input logic rx);
    realtime start, wake_edge;
    case_name = name;
    assert_off(by_sleep);
    tx_en = tx;
    rx_en = rx;
    expect_quiet(6, expected_mode());
    release_off(by_sleep);
    start = $realtime;
    @(negedge clk);
    @(negedge clk);
    wake_edge = $realtime + Period / 2 + ((tx | rx) ? Period : 0.0);
    check_latency(start, mode_of(tx, rx));
    if (bias_edge < wake_edge - Tolerance || bias_edge > wake_edge + Tolerance)
      fail($sformatf("first bias edge %0.2f ns after the release, expected %0.2f ns", bias_edge - start,
                     wake_edge - start));
    expect_ready();
    settle(mode_of(tx, rx));
  endtask

  // A request during a count restarts the sequence.
  task automatic restart(input logic tx, input logic rx, input logic tx_back, input logic rx_back, input int wait_cycles);
    realtime start;
    case_name = $sformatf("%s to %s, then %s %0d cycles after the bias edge", name_of(mode_of(tx_en, rx_en)),
                          name_of(mode_of(tx, rx)), name_of(mode_of(tx_back, rx_back)), wait_cycles);
    apply(tx, rx);
    check_latency($realtime, mode_of(tx, rx));
    cycles(wait_cycles);
    #(random_delay(0.5, Period - 0.5));
    start = $realtime;
    tx_en = tx_back;
    rx_en = rx_back;
    if (mode_of(tx_back, rx_back) != mode_of(tx, rx)) check_latency(start, mode_of(tx_back, rx_back));
    expect_ready();
    settle(mode_of(tx_back, rx_back));
  endtask

  // sleep or rst_n asserted a given number of cycles into a mode change, and
  // released into another mode
  task automatic off_in_count(input bit by_sleep, input mode_t mode, input int wait_cycles, input mode_t wake);
    string name;
    name = $sformatf("%s %0d cycles into %s to %s, then %s", by_sleep ? "sleep" : "reset", wait_cycles,
                     name_of(mode_of(tx_en, rx_en)), mode.name(), wake.name());
    case_name = name;
    apply(mode == Transmit, mode == Receive);
    check_latency($realtime, mode);
    cycles(wait_cycles);
    off_and_back(name, by_sleep, wake == Transmit, wake == Receive);
  endtask

  // Inputs that change while the filter confirms the wake, then during the
  // dead time and the ready count of the mode that it entered
  task automatic wake_with_changes(input string name, input bit by_sleep, input int filter_delay,
                                   input mode_t first, input mode_t second);
    realtime release_time, start;
    case_name = name;
    assert_off(by_sleep);
    tx_en = first == Transmit;
    rx_en = first == Receive;
    cycles(3);
    release_off(by_sleep);
    release_time = $realtime;
    #(filter_delay * Period / 4.0);
    tx_en = second == Transmit;
    rx_en = second == Receive;
    start = $realtime;

    // The change may be taken with the wake or as a restart after it.
    check_latency(release_time, first, 1'b1);
    wait_until(release_time + LatencyCycles * Period);
    wait_until(start + LatencyCycles * Period + Follow);
    if (biases(outputs()) !== biases(levels(second)))
      fail($sformatf("bias lines %b 5 cycles after the change to %s", biases(outputs()), second.name()));

    cycles(3);
    #(random_delay(0.5, Period - 0.5));
    start = $realtime;
    tx_en = 1'b0;
    rx_en = second != Receive;
    check_latency(start, mode_of(1'b0, second != Receive));
    cycles(60);
    #(random_delay(0.5, Period - 0.5));
    start = $realtime;
    tx_en = 1'b1;
    check_latency(start, Transmit);
    expect_ready();
    settle(Transmit);
  endtask

  // CASES
  initial begin
    rst_n = 1'b0;
    tx_en = 1'b0;
    rx_en = 1'b0;
    sleep = 1'b0;

    // Reset test: every output must be known from the start.
    case_name = "power-up with rst_n low";
    #1;
    watch_unknowns = 1'b1;
    check_mode(Reset, "before the first clock edge");
    cycles(6);
    tx_en = 1'b1;
    cycles(6);
    check_mode(Reset, "in reset with tx_en high");
    tx_en = 1'b0;
    cycles(4);
    release_off(1'b0);
    #(Follow);
    if (unknown_outputs()) unknown("after reset release");
    check_latency($realtime, Isolate);
    expect_ready();
    settle(Isolate);

    // Mode changes
    change_mode("isolate to TX", 1, 0, Isolate);
    case_name = "rx_en rising during TX";
    apply(1, 1);
    expect_quiet(QuietCycles, Transmit);
    if (ready !== 1'b1) fail("ready fell when rx_en rose in TX");
    change_mode("TX to RX", 0, 1, Transmit);
    change_mode("RX to TX", 1, 1, Receive);
    change_mode("TX to isolate", 0, 0, Transmit);
    change_mode("isolate to RX", 0, 1, Isolate);
    change_mode("RX to isolate", 0, 0, Receive);
    change_mode("isolate to TX again", 1, 0, Isolate);
    change_mode("TX to RX with both enables changing", 0, 1, Transmit);

    // Wakes and reset releases from every mode into every mode
    for (int from = 0; from < 3; from++)
      for (int to = 0; to < 3; to++) begin
        mode_t entered, wake;
        entered = mode_t'(from);
        wake = mode_t'(to);
        if (mode_of(tx_en, rx_en) != entered)
          change_mode($sformatf("%s before sleep", entered.name()), entered == Transmit, entered == Receive,
                      mode_of(tx_en, rx_en));
        off_and_back($sformatf("sleep in %s, wake into %s", entered.name(), wake.name()), 1'b1,
                     wake == Transmit, wake == Receive);
        off_and_back($sformatf("reset in %s, release into %s", wake.name(), entered.name()), 1'b0,
                     entered == Transmit, entered == Receive);
      end

    // Inputs changing during the wake's filter and during its counts
    for (int delay = 0; delay < 12; delay++) begin
      wake_with_changes($sformatf("wake with TX asked %0d quarter cycles after release", delay), 1'b1, delay,
                        Isolate, Transmit);
      wake_with_changes($sformatf("reset release with RX asked %0d quarter cycles after", delay), 1'b0, delay,
                        Isolate, Receive);
      wake_with_changes($sformatf("wake into TX with isolate asked %0d quarter cycles after", delay), 1'b1, delay,
                        Transmit, Isolate);
      wake_with_changes($sformatf("reset release into RX with TX asked %0d quarter cycles after", delay), 1'b0,
                        delay, Receive, Transmit);
      wake_with_changes($sformatf("wake into RX with isolate asked %0d quarter cycles after", delay), 1'b1, delay,
                        Receive, Isolate);
    end

    // sleep and reset in the dead time, on its last cycle, in the ready count
    // and on its last cycle, for every mode entered. Each wake goes to the
    // third mode, so the next entry is always a change.
    begin : during_counts
      static int points [11] = '{0, 1, 3, 6, 7, 8, 9, 40, 100, 125, 126};
      foreach (points[i])
        for (int line = 0; line < 2; line++)
          for (int target = 0; target < 3; target++)
            off_in_count(line == 0, mode_t'(target), points[i], mode_t'((target + 2) % 3));
    end

    // sleep and reset together, in either order
    both_off("reset during sleep", 1'b1, 1, 0, Transmit);
    both_off("sleep during reset", 1'b0, 0, 1, Receive);

    // sleep again during the wake's filter and its first cycles
    for (int delay = 0; delay < 16; delay++) begin
      case_name = $sformatf("sleep again %0d quarter cycles after the wake", delay);
      assert_off(1'b1);
      tx_en = 1'b1;
      release_off(1'b1);
      #(delay * Period / 4.0 + 0.3);
      sleep = 1'b1;
      #(Follow);
      check_mode(Sleep, "at once");
      expect_quiet(6, Sleep);
      release_off(1'b1);
      check_latency($realtime, Transmit);
      expect_ready();
      settle(Transmit);
    end

    // Each line is flipped for less than a period in every mode with ready
    // high, and for two samples.
    for (int round = 0; round < 4; round++) begin
      for (int mode = 0; mode < 3; mode++) begin
        mode_t held;
        held = mode_t'(mode);
        if (mode_of(tx_en, rx_en) != held)
          change_mode($sformatf("%s for glitches", held.name()), held == Transmit, held == Receive,
                      mode_of(tx_en, rx_en));
        for (int line = 0; line < 2; line++) begin
          glitch($sformatf("%s glitch in %s", line ? "rx_en" : "tx_en", held.name()), line, held, 1'b1);
          glitch($sformatf("%s glitch in %s", line ? "rx_en" : "tx_en", held.name()), line, held, 1'b0);
          long_pulse($sformatf("%s pulse of two samples in %s", line ? "rx_en" : "tx_en", held.name()), line, held);
        end
      end

      // sleep and rst_n act without the clock, so their glitches put every
      // stack off at once and the mode comes back through an ordinary wake.
      for (int line = 2; line < 4; line++)
        for (int mode = 0; mode < 3; mode++) begin
          realtime width, lead;
          mode_t   held;
          held = mode_t'(mode);
          if (mode_of(tx_en, rx_en) != held)
            change_mode($sformatf("%s for glitches", held.name()), held == Transmit, held == Receive,
                        mode_of(tx_en, rx_en));
          case_name = $sformatf("%s glitch in %s", line == 2 ? "sleep" : "rst_n", held.name());
          if (ready !== 1'b1) fail("ready low before the glitch");
          width = random_delay(3.0, Period - 2.0);
          lead = random_delay(1.0, width - 1.0);
          @(posedge clk);
          #(Period - lead);
          flip(line);
          #(Follow);
          check_mode(expected_mode(), "at once");
          if (ready !== 1'b0) fail("ready did not fall with the glitch");
          #(width - Follow);
          flip(line);
          check_latency($realtime, held);
          expect_ready();
          settle(held);
        end

      // A sleep release glitch wakes nothing.
      case_name = "sleep release glitch with tx_en high";
      apply(1, 0);
      @(posedge clk);
      #(random_delay(0.5, Period - 0.5));
      sleep = 1'b1;
      #(Follow);
      expect_quiet(4, Sleep);
      begin : release_glitch
        int pulses;
        realtime width, lead;
        pulses = gated_pulses;
        width = random_delay(3.0, Period - 2.0);
        lead = random_delay(1.0, width - 1.0);
        @(posedge clk);
        #(Period - lead);
        sleep = 1'b0;
        #(width);
        sleep = 1'b1;
        expect_quiet(16, Sleep);
        if (gated_pulses != pulses) fail("gated clock pulses after a sleep release glitch");
      end
      release_off(1'b1);
      check_latency($realtime, Transmit);
      expect_ready();
      settle(Transmit);
    end

    // sleep with the clock stopped
    case_name = "clk stopped with sleep asserted";
    change_mode("RX before the clock stops", 0, 1, Transmit);
    clock_running = 1'b0;
    #(2 * Period);
    begin : stopped_clock
      int events, edges;
      events = output_events;
      edges = 0;
      fork
        begin
          sleep = 1'b1;
          #(Follow);
          check_mode(Sleep, "at once with clk stopped");
          if (ready !== 1'b0) fail("ready high in sleep with clk stopped");
          #1000;
          check_mode(Sleep, "1 us after sleep rose with clk stopped");
        end
        begin
          @(posedge clk);
          edges++;
        end
      join_any
      disable fork;
      if (edges != 0) fail("clk moved while it should be stopped");
      if (output_events == events) fail("no output moved on sleep with clk stopped");
    end
    clock_running = 1'b1;
    cycles(4);
    release_off(1'b1);
    check_latency($realtime, Receive);
    expect_ready();
    settle(Receive);

    // Requests during the dead time and during the ready count
    restart(1, 1, 0, 1, 3);
    restart(0, 0, 0, 1, 0);
    restart(1, 0, 0, 1, 50);
    restart(1, 1, 0, 1, 7);
    restart(1, 0, 0, 0, 126);
    restart(0, 1, 1, 0, 3);
    restart(0, 1, 1, 1, 2);
    restart(0, 0, 0, 1, 1);
    restart(1, 0, 0, 0, 8);
    restart(1, 0, 0, 1, 90);
    restart(0, 0, 1, 0, 125);
    restart(0, 1, 0, 0, 0);

    // Random traffic with every monitor running, and the PA on ready
    pa_allowed = 1'b1;
    random_traffic(400);
    $display("PA bursts in the random traffic: %0d", pa_bursts);
    pa_stop();
    pa_allowed = 1'b0;
    sleep = 1'b0;
    rst_n = 1'b1;
    #((LatencyCycles + 127 + 2) * Period);
    case_name = "after random traffic";
    if (ready !== 1'b1) fail("ready low after the random traffic");
    settle(expected_mode());

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

  // A hung bench must still report.
  initial begin
    #20_000_000;
    case_name = "watchdog";
    fail("bench did not finish within 20 ms");
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
