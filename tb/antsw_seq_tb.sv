`timescale 1ns / 1ps

module antsw_seq_tb;

  localparam real Period        = 38.46;  // 26 MHz
  localparam real DeadTime      = 8 * Period;
  localparam real Tolerance     = 0.5;
  localparam int  LatencyCycles = 5;
  localparam int  SettleCycles  = 16;

  typedef enum logic [1:0] {Isolate, Transmit, Receive} mode_t;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n, tx_en, rx_en, sleep;
  logic tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias;

  int    failures = 0;
  int    unknowns = 0;
  int    seed = 26;
  string case_name;

  antsw_seq dut (.*);

  // CLOCK
  always #(Period / 2) clk = clock_running ? ~clk : 1'b0;

  // REPORTING
  function automatic logic [5:0] outputs();
    return {tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias};
  endfunction

  // Icarus mis-reports $isunknown on a function result, so take a copy first.
  function automatic bit unknown_outputs();
    logic [5:0] now = outputs();
    return $isunknown(now);
  endfunction

  function automatic logic [5:0] levels(input mode_t mode);
    case (mode)
      Transmit: return 6'b10_01_10;
      Receive:  return 6'b01_10_01;
      default:  return 6'b01_01_10;
    endcase
  endfunction

  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s at %0.2f ns", case_name, what, $realtime);
  endtask

  task automatic unknown(input string where);
    unknowns++;
    $display("UNKNOWN %s: %s, outputs %b at %0.2f ns", case_name, where, outputs(), $realtime);
  endtask

  // SAFETY MONITORS
  realtime tx_fall = -1.0e9, rx_fall = -1.0e9, sh_rise = -1.0e9, bias_edge = -1.0e9;
  int      output_events = 0;
  int      gated_pulses = 0;
  bit      watch_unknowns = 1'b0;

  always @(tx_gate, rx_gate, sh_gate) begin
    if (tx_gate === 1'b1 && rx_gate === 1'b1) fail("tx_gate and rx_gate both high");
    if (tx_gate === 1'b1 && sh_gate !== 1'b1) fail("tx_gate high while sh_gate is not high");
  end

  always @(tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias) begin
    output_events++;
    if (watch_unknowns && unknown_outputs()) unknown("output went unknown");
  end

  always @(tx_bias, rx_bias, sh_bias) bias_edge = $realtime;
  always @(negedge tx_gate) tx_fall = $realtime;
  always @(negedge rx_gate) rx_fall = $realtime;
  always @(posedge sh_gate) sh_rise = $realtime;
  always @(posedge dut.gated_clk) gated_pulses++;

  task automatic check_gate_delay(input string gate);
    realtime delay = $realtime - bias_edge;
    if (delay < DeadTime - Tolerance || delay > DeadTime + Tolerance)
      fail($sformatf("%s moved %0.2f ns after the last bias edge, not T_d", gate, delay));
  endtask

  always @(posedge tx_gate) begin
    if ($realtime - rx_fall < DeadTime - Tolerance)
      fail($sformatf("tx_gate rose %0.2f ns after rx_gate fell", $realtime - rx_fall));
    if ($realtime - sh_rise < DeadTime - Tolerance)
      fail($sformatf("tx_gate rose %0.2f ns after sh_gate rose", $realtime - sh_rise));
    check_gate_delay("tx_gate");
  end

  always @(posedge rx_gate) begin
    if ($realtime - tx_fall < DeadTime - Tolerance)
      fail($sformatf("rx_gate rose %0.2f ns after tx_gate fell", $realtime - tx_fall));
    check_gate_delay("rx_gate");
  end

  always @(negedge sh_gate) begin
    if ($realtime - tx_fall < DeadTime - Tolerance)
      fail($sformatf("sh_gate fell %0.2f ns after tx_gate fell", $realtime - tx_fall));
    check_gate_delay("sh_gate");
  end

  // STIMULUS HELPERS
  function automatic mode_t expected_mode();
    if (!rst_n || sleep) return Isolate;
    if (tx_en)           return Transmit;
    if (rx_en)           return Receive;
    return Isolate;
  endfunction

  `include "antsw_traffic.svh"

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  task automatic check_mode(input mode_t mode, input string where);
    if (unknown_outputs()) unknown(where);
    else if (outputs() !== levels(mode))
      fail($sformatf("%s: outputs %b, expected %b (%s)", where, outputs(), levels(mode), mode.name()));
  endtask

  // Waits for the first bias edge after start and checks the latency.
  task automatic check_latency(input realtime start);
    while (bias_edge < start && $realtime - start < 2 * LatencyCycles * Period) #0.1;
    if (bias_edge < start) fail("no bias edge after the input change");
    else if (bias_edge - start > LatencyCycles * Period)
      fail($sformatf("first bias edge %0.2f ns after the input change", bias_edge - start));
  endtask

  // Checks the settled mode and that the clock gate stays shut.
  task automatic settle(input mode_t mode);
    int pulses;
    cycles(SettleCycles);
    check_mode(mode, "settled");
    pulses = gated_pulses;
    cycles(20);
    if (gated_pulses != pulses)
      fail($sformatf("%0d gated clock pulses while idle", gated_pulses - pulses));
    check_mode(mode, "idle");
  endtask

  task automatic apply(input logic tx, input logic rx);
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    tx_en = tx;
    rx_en = rx;
  endtask

  task automatic change_mode(input string name, input logic tx, input logic rx, input mode_t from, input mode_t to);
    realtime start;
    case_name = name;
    check_mode(from, "before the change");
    apply(tx, rx);
    start = $realtime;
    check_latency(start);
    settle(to);
  endtask

  // Holds for a while and checks that no output moved.
  task automatic expect_quiet(input int count, input mode_t mode);
    int events = output_events;
    cycles(count);
    if (output_events != events) fail($sformatf("%0d output events where none were expected", output_events - events));
    check_mode(mode, "after the quiet period");
  endtask

  // A pulse shorter than one period that straddles a rising clock edge.
  task automatic glitch(input string name, input int line, input mode_t mode);
    realtime width, lead;
    case_name = name;
    width = random_delay(3.0, Period - 2.0);
    lead = random_delay(1.0, width - 1.0);
    @(posedge clk);
    #(Period - lead);
    case (line)
      0: tx_en = ~tx_en;
      1: rx_en = ~rx_en;
      default: sleep = ~sleep;
    endcase
    #(width);
    case (line)
      0: tx_en = ~tx_en;
      1: rx_en = ~rx_en;
      default: sleep = ~sleep;
    endcase
    expect_quiet(SettleCycles, mode);
  endtask

  // sleep isolates at once, then the mode returns after its release.
  task automatic sleep_in(input string name, input mode_t mode);
    realtime start;
    case_name = name;
    check_mode(mode, "before sleep");
    @(posedge clk);
    #(random_delay(0.5, Period / 2 - 3.0));
    sleep = 1'b1;
    #2;
    check_mode(Isolate, "2 ns after sleep rose");
    cycles(10);
    check_mode(Isolate, "while asleep");
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    sleep = 1'b0;
    start = $realtime;
    if (mode != Isolate) check_latency(start);
    settle(mode);
  endtask

  // A request during the dead time restarts the sequence.
  task automatic restart(input string name, input logic tx, input logic rx, input logic tx_back, input logic rx_back,
                         input int after, input mode_t to);
    realtime start, first_edge;
    case_name = name;
    apply(tx, rx);
    check_latency($realtime);
    first_edge = bias_edge;
    cycles(after);
    #(random_delay(0.5, Period - 0.5));
    start = $realtime;
    tx_en = tx_back;
    rx_en = rx_back;
    check_latency(start);
    if (bias_edge - first_edge > DeadTime - Tolerance)
      fail($sformatf("second request landed %0.2f ns after the first, outside the dead time", bias_edge - first_edge));
    settle(to);
  endtask

  // Reset pulled in the dead time of a sequence.
  task automatic reset_mid_sequence(input string name, input logic tx, input logic rx, input mode_t to);
    realtime start;
    case_name = name;
    apply(tx, rx);
    check_latency($realtime);
    cycles(4);
    #(random_delay(0.5, Period / 2 - 3.0));
    rst_n = 1'b0;
    #2;
    check_mode(Isolate, "2 ns after rst_n fell");
    cycles(5);
    check_mode(Isolate, "in reset");
    #(random_delay(0.5, Period - 0.5));
    rst_n = 1'b1;
    start = $realtime;
    #1;
    if (unknown_outputs()) unknown("after reset release");
    if (to != Isolate) check_latency(start);
    settle(to);
  endtask

  // CASES
  initial begin
    rst_n = 1'b0;
    tx_en = 1'b0;
    rx_en = 1'b0;
    sleep = 1'b0;

    case_name = "power-up with rst_n low";
    #1;
    watch_unknowns = 1'b1;
    check_mode(Isolate, "before the first clock edge");
    cycles(6);
    tx_en = 1'b1;
    cycles(6);
    check_mode(Isolate, "in reset with tx_en high");
    tx_en = 1'b0;
    cycles(4);
    #(random_delay(0.5, Period - 0.5));
    rst_n = 1'b1;
    #1;
    if (unknown_outputs()) unknown("after reset release");
    settle(Isolate);

    change_mode("isolate to TX", 1, 0, Isolate, Transmit);
    case_name = "rx_en rising during TX";
    apply(1, 1);
    expect_quiet(SettleCycles, Transmit);
    change_mode("TX to RX", 0, 1, Transmit, Receive);
    change_mode("RX to TX", 1, 1, Receive, Transmit);
    change_mode("TX to isolate", 0, 0, Transmit, Isolate);
    change_mode("isolate to RX", 0, 1, Isolate, Receive);
    change_mode("RX to isolate", 0, 0, Receive, Isolate);
    change_mode("isolate to TX again", 1, 0, Isolate, Transmit);
    change_mode("TX to RX with both enables changing", 0, 1, Transmit, Receive);

    sleep_in("sleep in RX", Receive);
    apply(1, 0);
    cycles(LatencyCycles + 8 + 2);
    sleep_in("sleep in TX", Transmit);
    apply(0, 0);
    cycles(LatencyCycles + 8 + 2);
    sleep_in("sleep in isolate", Isolate);

    // Each line is flipped for less than a period in every mode.
    for (int round = 0; round < 4; round++) begin
      apply(0, 0);
      settle(Isolate);
      glitch("tx_en glitch in isolate", 0, Isolate);
      glitch("rx_en glitch in isolate", 1, Isolate);
      apply(1, 0);
      settle(Transmit);
      glitch("tx_en glitch in TX", 0, Transmit);
      glitch("rx_en glitch in TX", 1, Transmit);
      apply(0, 1);
      settle(Receive);
      glitch("tx_en glitch in RX", 0, Receive);
      glitch("rx_en glitch in RX", 1, Receive);
      case_name = "sleep release glitch";
      apply(1, 0);
      @(posedge clk);
      #(random_delay(0.5, Period - 0.5));
      sleep = 1'b1;
      #2;
      expect_quiet(4, Isolate);
      glitch("sleep release glitch with tx_en high", 2, Isolate);
      sleep = 1'b0;
      settle(Transmit);
    end

    // A short sleep pulse isolates at once and the mode comes back in order.
    case_name = "sleep pulse in TX";
    @(posedge clk);
    #(Period - 3.0);
    sleep = 1'b1;
    #2;
    check_mode(Isolate, "2 ns after sleep rose");
    #10;
    sleep = 1'b0;
    settle(Transmit);

    case_name = "clk stopped with sleep asserted";
    apply(0, 1);
    settle(Receive);
    clock_running = 1'b0;
    #(2 * Period);
    begin : stopped_clock
      int events, edges;
      events = output_events;
      edges = 0;
      fork
        begin
          sleep = 1'b1;
          #5;
          check_mode(Isolate, "5 ns after sleep rose with clk stopped");
          #1000;
          check_mode(Isolate, "1 us after sleep rose with clk stopped");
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
    #(random_delay(0.5, Period - 0.5));
    sleep = 1'b0;
    check_latency($realtime);
    settle(Receive);

    reset_mid_sequence("reset in the dead time of RX to TX", 1, 1, Transmit);
    apply(0, 0);
    settle(Isolate);
    apply(0, 1);
    settle(Receive);
    reset_mid_sequence("reset in the dead time of RX to isolate", 0, 0, Isolate);
    apply(1, 0);
    settle(Transmit);

    restart("TX to RX, back to TX in the dead time", 0, 1, 1, 1, 2, Transmit);
    restart("TX to RX, isolate in the dead time", 0, 1, 0, 0, 0, Isolate);
    restart("isolate to RX, TX in the dead time", 0, 1, 1, 0, 3, Transmit);
    restart("TX to isolate, RX in the dead time", 0, 0, 0, 1, 1, Receive);
    restart("RX to TX, back to RX in the dead time", 1, 1, 0, 1, 3, Receive);
    restart("RX to isolate, RX again in the dead time", 0, 0, 0, 1, 0, Receive);

    // Random traffic with safety checks throughout.
    random_traffic(400);
    sleep = 1'b0;
    cycles(LatencyCycles + 8 + 2);
    settle(expected_mode());

    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

  // A hung bench must still report.
  initial begin
    #2_000_000;
    case_name = "watchdog";
    fail("bench did not finish within 2 ms");
    $display("failures = %0d", failures);
    $display("unknowns = %0d", unknowns);
    $finish(0);
  end

endmodule
