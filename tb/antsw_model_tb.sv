`timescale 1ns / 1ps

module antsw_model_tb;

  localparam real Period         = 38.46;   // 26 MHz
  localparam real SettleLimit    = 5000.0;  // ns after the inputs ask for a mode
  localparam real IsolationLimit = 25.0;    // dB, TX to RX while TX passes
  localparam real PassingLoss    = 3.0;     // dB, TX passes below this loss
  localparam real Conducting     = 0.3;     // V of V_GS above which a stack conducts
  localparam real LossTolerance  = 0.05;    // dB from the settled mode's loss
  localparam real LeakTolerance  = 0.5;     // dB from the settled mode's TX to RX isolation
  localparam int  Samples        = 4;       // a carrier period
  localparam real Amplitude      = 0.1;     // V incident, -10 dBm, far below compression
  localparam real Pi             = 3.14159265358979;

  typedef enum int {Isolate, Transmit, Receive} mode_t;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n, tx_en, rx_en, sleep;
  logic seq_tx_gate, seq_tx_bias, seq_rx_gate, seq_rx_bias, seq_sh_gate, seq_sh_bias;
  logic tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias;

  int    failures = 0;
  int    seed = 26;
  string case_name = "calibration";

  // SEQUENCER AND TWO MODELS
  // One model is driven from TX and one from ANT, both by the sequencer's
  // lines, so the TX, TX-to-RX and RX transfers are measured at once on one
  // carrier. The lines are forced only while the reference losses are taken.
  antsw_seq sequencer (.clk, .rst_n, .tx_en, .rx_en, .sleep,
                       .tx_gate(seq_tx_gate), .tx_bias(seq_tx_bias), .rx_gate(seq_rx_gate),
                       .rx_bias(seq_rx_bias), .sh_gate(seq_sh_gate), .sh_bias(seq_sh_bias));

  logic       calibrating = 1'b1;
  logic [5:0] forced = 6'b01_01_10;

  assign {tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias} = calibrating ? forced :
         {seq_tx_gate, seq_tx_bias, seq_rx_gate, seq_rx_bias, seq_sh_gate, seq_sh_bias};

  real tx_drive = 0.0, ant_drive = 0.0, zero = 0.0;
  real tx_side_tx_b, tx_side_ant_b, tx_side_rx_b, ant_side_tx_b, ant_side_ant_b, ant_side_rx_b;

  antsw_model #(.SAMPLES(Samples)) tx_side (
    .tx_a(tx_drive), .ant_a(zero), .rx_a(zero),
    .tx_b(tx_side_tx_b), .ant_b(tx_side_ant_b), .rx_b(tx_side_rx_b), .*);

  antsw_model #(.SAMPLES(Samples)) ant_side (
    .tx_a(zero), .ant_a(ant_drive), .rx_a(zero),
    .tx_b(ant_side_tx_b), .ant_b(ant_side_ant_b), .rx_b(ant_side_rx_b), .*);

  // CLOCK
  always #(Period / 2) clk = clock_running ? ~clk : 1'b0;

  // CARRIER MEASUREMENT
  // Both models sample together. After each sample the next input is set, and
  // at the end of every carrier period each transfer's fundamental is known.
  int  sample_count = 0;
  real tx_ant_i = 0.0, tx_ant_q = 0.0, tx_rx_i = 0.0, tx_rx_q = 0.0, ant_rx_i = 0.0, ant_rx_q = 0.0;
  real tx_ant_db = 100.0, tx_rx_db = 100.0, ant_rx_db = 100.0;  // loss of the last whole period
  event period_done;

  function automatic real loss_db(input real i, input real q);
    real amplitude = 2.0 / Samples * $sqrt(i * i + q * q);
    return (amplitude > 0.0) ? -20.0 * $log10(amplitude / Amplitude) : 300.0;
  endfunction

  real cosine [0:Samples-1], sine [0:Samples-1];
  int  slot;

  initial
    for (int k = 0; k < Samples; k++) begin
      cosine[k] = $cos(2.0 * Pi * k / Samples);
      sine[k] = $sin(2.0 * Pi * k / Samples);
    end

  always @(tx_side.sample_time) begin
    slot = sample_count % Samples;
    tx_ant_i += tx_side_ant_b * cosine[slot];
    tx_ant_q += tx_side_ant_b * sine[slot];
    tx_rx_i += tx_side_rx_b * cosine[slot];
    tx_rx_q += tx_side_rx_b * sine[slot];
    ant_rx_i += ant_side_rx_b * cosine[slot];
    ant_rx_q += ant_side_rx_b * sine[slot];
    sample_count++;
    if (sample_count % Samples == 0) begin
      tx_ant_db = loss_db(tx_ant_i, tx_ant_q);
      tx_rx_db = loss_db(tx_rx_i, tx_rx_q);
      ant_rx_db = loss_db(ant_rx_i, ant_rx_q);
      tx_ant_i = 0.0;
      tx_ant_q = 0.0;
      tx_rx_i = 0.0;
      tx_rx_q = 0.0;
      ant_rx_i = 0.0;
      ant_rx_q = 0.0;
      -> period_done;
    end
    tx_drive = Amplitude * cosine[sample_count % Samples];
    ant_drive = Amplitude * cosine[sample_count % Samples];
  end

  // REPORTING
  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s at %0.2f ns", case_name, what, $realtime);
  endtask

  // SAFETY MONITORS
  // Each violation counts once until it clears.
  localparam int Shunt = 2;  // the model's stack index

  bit leaking = 1'b0, unshunted = 1'b0, passing;

  function automatic real shunt_vgs();
    return tx_side.v_gate[Shunt] - tx_side.v_bias[Shunt];
  endfunction

  always @(period_done) if (!calibrating) begin
    passing = tx_ant_db < PassingLoss;
    if (passing && tx_rx_db < IsolationLimit) begin
      if (!leaking) fail($sformatf("TX reaches RX with %0.2f dB of isolation", tx_rx_db));
      leaking = 1'b1;
    end else leaking = 1'b0;
    if (passing && shunt_vgs() <= Conducting) begin
      if (!unshunted) fail($sformatf("TX passes (%0.2f dB) while the shunt is off (V_GS %0.3f V)",
                                     tx_ant_db, shunt_vgs()));
      unshunted = 1'b1;
    end else unshunted = 1'b0;
  end

  // SETTLING MONITOR
  // The mode that the inputs ask for must show its settled losses within the
  // settling row of the request.
  real     reference [0:2][0:2];  // tx_ant, tx_rx, ant_rx loss of each settled mode
  mode_t   asked;
  realtime asked_at = 0.0;
  bit      checked = 1'b1;
  int      settle_checks = 0;

  function automatic mode_t expected_mode();
    if (rst_n !== 1'b1 || sleep !== 1'b0) return Isolate;
    if (tx_en === 1'b1) return Transmit;
    if (rx_en === 1'b1) return Receive;
    return Isolate;
  endfunction

  always @(rst_n, sleep, tx_en, rx_en) if (!calibrating && expected_mode() != asked) begin
    asked = expected_mode();
    asked_at = $realtime;
    checked = 1'b0;
  end

  always @(period_done) if (!calibrating && !checked && $realtime - asked_at >= SettleLimit) begin
    checked = 1'b1;
    settle_checks++;
    if ((tx_ant_db - reference[asked][0]) ** 2 > LossTolerance ** 2 ||
        (ant_rx_db - reference[asked][2]) ** 2 > LossTolerance ** 2 ||
        (tx_rx_db - reference[asked][1]) ** 2 > LeakTolerance ** 2)
      fail($sformatf("%s losses %0.3f, %0.2f, %0.3f dB (TX, TX to RX, RX) %0.0f ns after the request, settled %0.3f, %0.2f, %0.3f dB",
                     asked.name(), tx_ant_db, tx_rx_db, ant_rx_db, $realtime - asked_at,
                     reference[asked][0], reference[asked][1], reference[asked][2]));
  end

  // STIMULUS HELPERS
  `include "antsw_traffic.svh"

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Long enough for the settling monitor to judge the mode asked for last
  task automatic dwell();
    #(SettleLimit + 400.0);
  endtask

  task automatic apply(input logic tx, input logic rx);
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    tx_en = tx;
    rx_en = rx;
  endtask

  task automatic change_mode(input string name, input logic tx, input logic rx);
    case_name = name;
    apply(tx, rx);
    dwell();
  endtask

  task automatic glitch(input string name, input int line);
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
    cycles(16);
  endtask

  task automatic sleep_in(input string name);
    case_name = name;
    @(posedge clk);
    #(random_delay(0.5, Period / 2 - 3.0));
    sleep = 1'b1;
    dwell();
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    sleep = 1'b0;
    dwell();
  endtask

  task automatic restart(input string name, input logic tx, input logic rx, input logic tx_back, input logic rx_back,
                         input int after);
    case_name = name;
    apply(tx, rx);
    cycles(5 + after);
    #(random_delay(0.5, Period - 0.5));
    tx_en = tx_back;
    rx_en = rx_back;
    dwell();
  endtask

  task automatic reset_mid_sequence(input string name, input logic tx, input logic rx);
    case_name = name;
    apply(tx, rx);
    cycles(9);
    #(random_delay(0.5, Period / 2 - 3.0));
    rst_n = 1'b0;
    cycles(5);
    #(random_delay(0.5, Period - 0.5));
    rst_n = 1'b1;
    dwell();
  endtask

  // Settled losses of one mode, with the lines forced and the models settled
  task automatic calibrate(input mode_t mode, input logic [5:0] lines);
    forced = lines;
    #1;
    tx_side.settle_now();
    ant_side.settle_now();
    repeat (3) @(period_done);
    reference[mode][0] = tx_ant_db;
    reference[mode][1] = tx_rx_db;
    reference[mode][2] = ant_rx_db;
    $display("settled %s: TX %0.4f dB, TX to RX %0.2f dB, RX %0.4f dB", mode.name(), tx_ant_db, tx_rx_db, ant_rx_db);
  endtask

  // CASES
  // The input cases of the sequencer's own bench, each held until the
  // settling monitor has judged it.
  initial begin
    rst_n = 1'b0;
    tx_en = 1'b0;
    rx_en = 1'b0;
    sleep = 1'b0;

    calibrate(Transmit, 6'b10_01_10);
    calibrate(Receive, 6'b01_10_01);
    calibrate(Isolate, 6'b01_01_10);
    if (reference[Transmit][0] > PassingLoss || reference[Transmit][1] < IsolationLimit ||
        reference[Receive][0] < PassingLoss || reference[Isolate][0] < PassingLoss)
      fail("settled losses do not tell TX passing from TX blocked");
    asked = Isolate;
    asked_at = $realtime;
    checked = 1'b0;
    calibrating = 1'b0;

    case_name = "power-up with rst_n low";
    cycles(6);
    tx_en = 1'b1;
    cycles(6);
    tx_en = 1'b0;
    cycles(4);
    #(random_delay(0.5, Period - 0.5));
    rst_n = 1'b1;
    dwell();

    change_mode("isolate to TX", 1, 0);
    change_mode("rx_en rising during TX", 1, 1);
    change_mode("TX to RX", 0, 1);
    change_mode("RX to TX", 1, 1);
    change_mode("TX to isolate", 0, 0);
    change_mode("isolate to RX", 0, 1);
    change_mode("RX to isolate", 0, 0);
    change_mode("isolate to TX again", 1, 0);
    change_mode("TX to RX with both enables changing", 0, 1);

    sleep_in("sleep in RX");
    change_mode("RX to TX before sleep", 1, 0);
    sleep_in("sleep in TX");
    change_mode("TX to isolate before sleep", 0, 0);
    sleep_in("sleep in isolate");

    glitch("tx_en glitch in isolate", 0);
    glitch("rx_en glitch in isolate", 1);
    dwell();
    change_mode("isolate to TX for glitches", 1, 0);
    glitch("tx_en glitch in TX", 0);
    glitch("rx_en glitch in TX", 1);
    dwell();
    change_mode("TX to RX for glitches", 0, 1);
    glitch("tx_en glitch in RX", 0);
    glitch("rx_en glitch in RX", 1);
    dwell();
    case_name = "sleep release glitch with tx_en high";
    apply(1, 0);
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    sleep = 1'b1;
    cycles(4);
    glitch("sleep release glitch with tx_en high", 2);
    sleep = 1'b0;
    dwell();

    case_name = "sleep pulse in TX";
    @(posedge clk);
    #(Period - 3.0);
    sleep = 1'b1;
    #10;
    sleep = 1'b0;
    dwell();

    case_name = "clk stopped with sleep asserted";
    change_mode("TX to RX before the clock stops", 0, 1);
    clock_running = 1'b0;
    #(2 * Period);
    sleep = 1'b1;
    dwell();
    clock_running = 1'b1;
    cycles(4);
    #(random_delay(0.5, Period - 0.5));
    sleep = 1'b0;
    dwell();

    reset_mid_sequence("reset in the dead time of RX to TX", 1, 1);
    change_mode("TX to RX before the reset", 0, 1);
    reset_mid_sequence("reset in the dead time of RX to isolate", 0, 0);
    change_mode("isolate to TX before the restarts", 1, 0);

    restart("TX to RX, back to TX in the dead time", 0, 1, 1, 1, 2);
    restart("TX to RX, isolate in the dead time", 0, 1, 0, 0, 0);
    restart("isolate to RX, TX in the dead time", 0, 1, 1, 0, 3);
    restart("TX to isolate, RX in the dead time", 0, 0, 0, 1, 1);
    restart("RX to TX, back to RX in the dead time", 1, 1, 0, 1, 3);
    restart("RX to isolate, RX again in the dead time", 0, 0, 0, 1, 0);

    random_traffic(100);
    sleep = 1'b0;
    dwell();

    if (settle_checks < 30) fail($sformatf("only %0d modes were judged for settling", settle_checks));
    $display("settling checks: %0d", settle_checks);
    $display("model_failures = %0d", failures);
    $finish(0);
  end

  // A hung bench must still report.
  initial begin
    #1_000_000;
    case_name = "watchdog";
    fail("bench did not finish within 1 ms");
    $display("model_failures = %0d", failures);
    $finish(0);
  end

endmodule
