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

  // Off is every stack off, as reset and sleep leave the switch.
  typedef enum int {Isolate, Transmit, Receive, Off} mode_t;

  logic clk = 1'b0;
  logic clock_running = 1'b1;
  logic rst_n, tx_en, rx_en, sleep;
  logic seq_tx_gate, seq_tx_bias, seq_rx_gate, seq_rx_bias, seq_sh_gate, seq_sh_bias;
  logic tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias, low_en, ready;
  logic pa_on = 1'b0;       // the PA drives TX
  bit   pa_allowed = 1'b0;

  int    failures = 0;
  int    seed = 26;
  string case_name = "calibration";

  // SEQUENCER AND THREE MODELS
  // One model is driven from TX and one from ANT all the time, so the TX,
  // TX-to-RX and RX transfers are measured at once on one carrier whatever
  // the PA does. The third is driven from TX by the PA alone. All follow the
  // sequencer's lines, which are forced only while the reference losses are
  // taken.
  antsw_seq sequencer (.clk, .rst_n, .tx_en, .rx_en, .sleep, .low_en, .ready,
                       .tx_gate(seq_tx_gate), .tx_bias(seq_tx_bias), .rx_gate(seq_rx_gate),
                       .rx_bias(seq_rx_bias), .sh_gate(seq_sh_gate), .sh_bias(seq_sh_bias));

  logic       calibrating = 1'b1;
  logic [5:0] forced = 6'b01_01_10;

  assign {tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias} = calibrating ? forced :
         {seq_tx_gate, seq_tx_bias, seq_rx_gate, seq_rx_bias, seq_sh_gate, seq_sh_bias};

  real tx_drive = 0.0, ant_drive = 0.0, pa_drive = 0.0, zero = 0.0;
  real tx_side_tx_b, tx_side_ant_b, tx_side_rx_b, ant_side_tx_b, ant_side_ant_b, ant_side_rx_b;
  real pa_side_tx_b, pa_side_ant_b, pa_side_rx_b;

  antsw_model #(.SAMPLES(Samples)) tx_side (
    .tx_a(tx_drive), .ant_a(zero), .rx_a(zero),
    .tx_b(tx_side_tx_b), .ant_b(tx_side_ant_b), .rx_b(tx_side_rx_b), .*);

  antsw_model #(.SAMPLES(Samples)) ant_side (
    .tx_a(zero), .ant_a(ant_drive), .rx_a(zero),
    .tx_b(ant_side_tx_b), .ant_b(ant_side_ant_b), .rx_b(ant_side_rx_b), .*);

  antsw_model #(.SAMPLES(Samples)) pa_side (
    .tx_a(pa_drive), .ant_a(zero), .rx_a(zero),
    .tx_b(pa_side_tx_b), .ant_b(pa_side_ant_b), .rx_b(pa_side_rx_b), .*);

  // CLOCK
  always #(Period / 2) clk = clock_running ? ~clk : 1'b0;

  // CARRIER MEASUREMENT
  // Both models sample together. After each sample the next input is set, and
  // at the end of every carrier period each transfer's fundamental is known.
  int  sample_count = 0;
  real tx_ant_i = 0.0, tx_ant_q = 0.0, tx_rx_i = 0.0, tx_rx_q = 0.0, ant_rx_i = 0.0, ant_rx_q = 0.0;
  real pa_ant_i = 0.0, pa_ant_q = 0.0, pa_rx_i = 0.0, pa_rx_q = 0.0;
  real tx_ant_db = 100.0, tx_rx_db = 100.0, ant_rx_db = 100.0;  // loss of the last whole period
  real pa_ant_db = 100.0, pa_rx_db = 100.0;
  int  pa_samples = 0;  // samples driven by the PA in a row
  bit  pa_period = 1'b0;  // the PA drove the last whole period and the quarter before it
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
    pa_ant_i += pa_side_ant_b * cosine[slot];
    pa_ant_q += pa_side_ant_b * sine[slot];
    pa_rx_i += pa_side_rx_b * cosine[slot];
    pa_rx_q += pa_side_rx_b * sine[slot];
    sample_count++;
    if (sample_count % Samples == 0) begin
      tx_ant_db = loss_db(tx_ant_i, tx_ant_q);
      tx_rx_db = loss_db(tx_rx_i, tx_rx_q);
      ant_rx_db = loss_db(ant_rx_i, ant_rx_q);
      pa_ant_db = loss_db(pa_ant_i, pa_ant_q);
      pa_rx_db = loss_db(pa_rx_i, pa_rx_q);
      pa_period = pa_samples >= Samples + Samples / 4 + 1;
      tx_ant_i = 0.0;
      tx_ant_q = 0.0;
      tx_rx_i = 0.0;
      tx_rx_q = 0.0;
      ant_rx_i = 0.0;
      ant_rx_q = 0.0;
      pa_ant_i = 0.0;
      pa_ant_q = 0.0;
      pa_rx_i = 0.0;
      pa_rx_q = 0.0;
      -> period_done;
    end
    tx_drive = Amplitude * cosine[sample_count % Samples];
    ant_drive = Amplitude * cosine[sample_count % Samples];
    pa_drive = pa_on ? Amplitude * cosine[sample_count % Samples] : 0.0;
    pa_samples = pa_on ? pa_samples + 1 : 0;
  end

  // REPORTING
  task automatic fail(input string what);
    failures++;
    $display("FAIL %s: %s at %0.2f ns", case_name, what, $realtime);
  endtask

  // SAFETY MONITORS
  // Each violation counts once until it clears. Reset and sleep turn every
  // stack off at once, and the shunt's gate falls faster than the TX stack's,
  // so TX passes for a moment with the shunt off. The PA is off by then, so
  // these checks on the steady drive stand aside while the lines are all off,
  // and the PA burst checks below judge what the PA meets.
  localparam int Shunt = 2;  // the model's stack index

  bit leaking = 1'b0, unshunted = 1'b0, passing;

  function automatic real shunt_vgs();
    return tx_side.v_gate[Shunt] - tx_side.v_bias[Shunt];
  endfunction

  always @(period_done) if (!calibrating) begin
    passing = tx_ant_db < PassingLoss && {tx_bias, rx_bias, sh_bias} !== 3'b111;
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
  real     reference [0:3][0:2];  // tx_ant, tx_rx, ant_rx loss of each settled mode
  mode_t   asked;
  realtime asked_at = 0.0;
  bit      checked = 1'b1;
  int      settle_checks = 0;

  function automatic mode_t expected_mode();
    if (rst_n !== 1'b1 || sleep !== 1'b0) return Off;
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

  // PA BURSTS
  // Every whole carrier period of a burst must meet the settled TX mode.
  // Each kind of violation counts once a burst.
  int pa_periods = 0;
  bit burst_loss = 1'b0, burst_leak = 1'b0, burst_unshunted = 1'b0;

  always @(posedge pa_on) begin
    burst_loss = 1'b0;
    burst_leak = 1'b0;
    burst_unshunted = 1'b0;
  end

  function automatic real pa_shunt_vgs();
    return pa_side.v_gate[Shunt] - pa_side.v_bias[Shunt];
  endfunction

  always @(period_done) if (!calibrating && pa_period) begin
    pa_periods++;
    if ((pa_ant_db - reference[Transmit][0]) ** 2 > LossTolerance ** 2 && !burst_loss) begin
      fail($sformatf("PA burst with a TX loss of %0.3f dB, settled %0.3f dB", pa_ant_db, reference[Transmit][0]));
      burst_loss = 1'b1;
    end
    if (pa_rx_db < IsolationLimit && !burst_leak) begin
      fail($sformatf("PA burst reaches RX with %0.2f dB of isolation", pa_rx_db));
      burst_leak = 1'b1;
    end
    if (pa_shunt_vgs() <= Conducting && !burst_unshunted) begin
      fail($sformatf("PA burst while the shunt is off (V_GS %0.3f V)", pa_shunt_vgs()));
      burst_unshunted = 1'b1;
    end
  end

  // STIMULUS HELPERS
  `include "antsw_traffic.svh"

  task automatic cycles(input int count);
    repeat (count) @(posedge clk);
  endtask

  // Long enough for the settling monitor to judge the mode asked for last,
  // and for a PA burst from ready in TX
  task automatic dwell();
    #(SettleLimit + 1000.0);
    if (expected_mode() == Transmit && pa_on !== 1'b1)
      fail($sformatf("no PA burst %0.0f ns after TX was asked for", $realtime - asked_at));
  endtask

  // The PA stops before tx_en falls.
  task automatic set_pins(input logic tx, input logic rx);
    if (tx_en && !tx) pa_stop();
    tx_en = tx;
    rx_en = rx;
  endtask

  task automatic apply(input logic tx, input logic rx);
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    set_pins(tx, rx);
  endtask

  task automatic change_mode(input string name, input logic tx, input logic rx);
    case_name = name;
    apply(tx, rx);
    dwell();
  endtask

  // The PA stops before sleep rises or rst_n falls.
  task automatic assert_off(input bit by_sleep);
    pa_stop();
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    if (by_sleep) sleep = 1'b1;
    else rst_n = 1'b0;
  endtask

  task automatic release_off(input bit by_sleep);
    @(posedge clk);
    #(random_delay(0.5, Period - 0.5));
    if (by_sleep) sleep = 1'b0;
    else rst_n = 1'b1;
  endtask

  // A pulse shorter than one period over a falling clock edge, held until
  // the filter has rejected it
  task automatic glitch(input string name, input int line);
    realtime width, lead;
    case_name = name;
    if ((line == 0 && tx_en) || line == 2) pa_stop();
    width = random_delay(3.0, Period - 2.0);
    lead = random_delay(1.0, width - 1.0);
    @(negedge clk);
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

  // Off in a mode, then a wake into another
  task automatic off_and_back(input string name, input bit by_sleep, input logic tx, input logic rx);
    case_name = name;
    assert_off(by_sleep);
    dwell();
    set_pins(tx, rx);
    release_off(by_sleep);
    dwell();
  endtask

  // Off a number of cycles into a mode change, then a wake into another
  task automatic off_in_count(input string name, input bit by_sleep, input logic tx, input logic rx,
                              input int wait_cycles, input logic tx_wake, input logic rx_wake);
    case_name = name;
    apply(tx, rx);
    cycles(5 + wait_cycles);
    assert_off(by_sleep);
    cycles(10);
    set_pins(tx_wake, rx_wake);
    release_off(by_sleep);
    dwell();
  endtask

  // A wake with the inputs changing during the filter, the dead time and the
  // ready count
  task automatic wake_with_changes(input string name, input bit by_sleep, input int filter_delay);
    case_name = name;
    assert_off(by_sleep);
    set_pins(1'b0, 1'b0);
    cycles(10);
    release_off(by_sleep);
    #(filter_delay * Period / 4.0);
    set_pins(1'b1, 1'b0);
    cycles(8);
    set_pins(1'b0, 1'b1);
    cycles(60);
    set_pins(1'b1, 1'b0);
    dwell();
  endtask

  task automatic restart(input string name, input logic tx, input logic rx, input logic tx_back, input logic rx_back,
                         input int wait_cycles);
    case_name = name;
    apply(tx, rx);
    cycles(5 + wait_cycles);
    #(random_delay(0.5, Period - 0.5));
    set_pins(tx_back, rx_back);
    dwell();
  endtask

  // Settled losses of one mode, with the lines forced and the models settled
  task automatic calibrate(input mode_t mode, input logic [5:0] lines);
    forced = lines;
    #1;
    tx_side.settle_now();
    ant_side.settle_now();
    pa_side.settle_now();
    repeat (3) @(period_done);
    reference[mode][0] = tx_ant_db;
    reference[mode][1] = tx_rx_db;
    reference[mode][2] = ant_rx_db;
    $display("settled %s: TX %0.4f dB, TX to RX %0.2f dB, RX %0.4f dB", mode.name(), tx_ant_db, tx_rx_db, ant_rx_db);
  endtask

  // CASES
  // The input cases of the sequencer's own bench, each held until the
  // settling monitor has judged it, with the PA on ready in TX.
  initial begin
    rst_n = 1'b0;
    tx_en = 1'b0;
    rx_en = 1'b0;
    sleep = 1'b0;

    calibrate(Transmit, 6'b10_01_10);
    calibrate(Receive, 6'b01_10_01);
    calibrate(Isolate, 6'b01_01_10);
    calibrate(Off, 6'b01_01_01);
    if (reference[Transmit][0] > PassingLoss || reference[Transmit][1] < IsolationLimit ||
        reference[Receive][0] < PassingLoss || reference[Isolate][0] < PassingLoss ||
        reference[Off][0] < PassingLoss || reference[Off][2] < PassingLoss)
      fail("settled losses do not tell TX passing from TX blocked");
    asked = Off;
    asked_at = $realtime;
    checked = 1'b0;
    calibrating = 1'b0;
    pa_allowed = 1'b1;

    case_name = "power-up with rst_n low";
    cycles(6);
    tx_en = 1'b1;
    cycles(6);
    tx_en = 1'b0;
    cycles(4);
    release_off(1'b0);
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

    // Wakes and reset releases into every mode
    off_and_back("sleep in RX, wake into TX", 1'b1, 1, 0);
    off_and_back("sleep in TX, wake into RX", 1'b1, 0, 1);
    off_and_back("sleep in RX, wake into isolate", 1'b1, 0, 0);
    off_and_back("sleep in isolate, wake into isolate", 1'b1, 0, 0);
    off_and_back("sleep in isolate, wake into TX", 1'b1, 1, 0);
    off_and_back("reset in TX, release into TX", 1'b0, 1, 0);
    off_and_back("reset in TX, release into isolate", 1'b0, 0, 0);
    off_and_back("reset in isolate, release into RX", 1'b0, 0, 1);
    off_and_back("reset in RX, release into TX", 1'b0, 1, 1);
    wake_with_changes("wake with TX asked during the filter", 1'b1, 3);
    wake_with_changes("reset release with TX asked during the filter", 1'b0, 5);

    // sleep and reset in the dead time and the ready count
    off_in_count("sleep in the dead time of TX to isolate", 1'b1, 0, 0, 3, 1, 0);
    off_in_count("reset in the dead time of isolate to TX", 1'b0, 1, 0, 2, 0, 1);
    off_in_count("sleep in the ready count of RX to TX", 1'b1, 1, 0, 60, 1, 0);
    off_in_count("reset in the ready count of TX to RX", 1'b0, 0, 1, 100, 1, 0);
    off_in_count("sleep at the end of the ready count of TX to isolate", 1'b1, 0, 0, 121, 0, 1);
    off_in_count("reset at the end of the ready count of RX to TX", 1'b0, 1, 0, 121, 1, 0);

    glitch("tx_en glitch in TX", 0);
    glitch("rx_en glitch in TX", 1);
    dwell();
    change_mode("TX to isolate for glitches", 0, 0);
    glitch("tx_en glitch in isolate", 0);
    glitch("rx_en glitch in isolate", 1);
    dwell();
    change_mode("isolate to RX for glitches", 0, 1);
    glitch("tx_en glitch in RX", 0);
    glitch("rx_en glitch in RX", 1);
    dwell();
    change_mode("RX to TX for glitches", 1, 0);
    glitch("sleep glitch in TX", 2);
    dwell();
    case_name = "sleep release glitch with tx_en high";
    assert_off(1'b1);
    cycles(4);
    glitch("sleep release glitch with tx_en high", 2);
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
    release_off(1'b1);
    dwell();

    restart("TX to RX, back to TX in the dead time", 0, 1, 1, 1, 2);
    restart("TX to RX, isolate in the dead time", 0, 1, 0, 0, 0);
    restart("isolate to RX, TX in the dead time", 0, 1, 1, 0, 3);
    restart("TX to isolate, RX in the dead time", 0, 0, 0, 1, 1);
    restart("RX to TX, back to RX in the dead time", 1, 1, 0, 1, 3);
    restart("RX to isolate, RX again in the dead time", 0, 0, 0, 1, 0);
    restart("RX to TX, isolate in the ready count", 1, 0, 0, 0, 90);
    restart("isolate to TX, RX at the end of the ready count", 1, 0, 0, 1, 120);

    random_traffic(100);
    pa_stop();
    sleep = 1'b0;
    rst_n = 1'b1;
    dwell();

    if (settle_checks < 40) fail($sformatf("only %0d modes were judged for settling", settle_checks));
    if (pa_bursts < 15 || pa_periods < 10000)
      fail($sformatf("only %0d PA bursts with %0d whole periods", pa_bursts, pa_periods));
    $display("settling checks: %0d", settle_checks);
    $display("PA bursts: %0d, %0d whole periods checked", pa_bursts, pa_periods);
    $display("model_failures = %0d", failures);
    $finish(0);
  end

  // A hung bench must still report.
  initial begin
    #2_000_000;
    case_name = "watchdog";
    fail("bench did not finish within 2 ms");
    $display("model_failures = %0d", failures);
    $finish(0);
  end

endmodule
