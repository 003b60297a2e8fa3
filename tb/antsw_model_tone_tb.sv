`timescale 1ps / 1fs

module antsw_model_tone_tb;

  localparam int  Samples = 256;   // a carrier period, so records resample exactly
  localparam real Pi = 3.14159265358979;

  real  tx_a = 0.0, ant_a = 0.0, rx_a = 0.0;
  real  tx_b, ant_b, rx_b;
  logic tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias;

  antsw_model #(.SAMPLES(Samples)) dut (.*);

  // MODE LINES
  task automatic set_mode(input string mode);
    if (mode == "tx")           {tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias} = 6'b10_01_10;
    else if (mode == "rx")      {tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias} = 6'b01_10_01;
    else if (mode == "isolate") {tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias} = 6'b01_01_10;
    else $fatal(1, "tone_tb: unknown mode %s", mode);
  endtask

  // ONE POINT
  // The tone starts at a sample of the model, runs two periods to fill the
  // model's quarter-period history, and the record holds the next periods.
  task automatic run_point(input string port, input real amplitude, input real magnitude, input real degrees,
                           input int periods, input string record);
    int  file;
    real start, phase;
    dut.set_load(magnitude, degrees);
    @(dut.sample_time);
    start = dut.sample_time;  // time of the next sample
    file = $fopen(record, "w");
    if (file == 0) $fatal(1, "tone_tb: cannot write %s", record);
    $fdisplay(file, "time v(ant) ant_b tx_b rx_b");
    for (int n = 0; n < (periods + 2) * Samples; n++) begin
      phase = 2.0 * Pi * dut.carrier * (dut.sample_time - start) * 1e-12;
      tx_a = (port == "tx") ? amplitude * $sin(phase) : 0.0;
      ant_a = (port == "ant") ? amplitude * $sin(phase) : 0.0;
      @(dut.sample_time);
      if (n >= 2 * Samples - 1)
        $fdisplay(file, "%.12e %.12e %.12e %.12e %.12e", (dut.sample_time - dut.sample_step) * 1e-12,
                  dut.v_ant, ant_b, tx_b, rx_b);
    end
    $fclose(file);
    if (port == "tx") begin
      dut.stress_at(amplitude);
      $display("stress %s %.6f %.6f %.6f %.6f %.6f", record, dut.peak_ant, dut.v_limit[dut.TRANSMIT],
               dut.peak_vds, dut.peak_vgate, dut.junction_margin);
    end
    tx_a = 0.0;
    ant_a = 0.0;
  endtask

  // POINT LIST
  // Each line: port (tx or ant), incident amplitude in V, load magnitude,
  // load phase in degrees, periods, record file.
  initial begin
    string mode, points, port, record;
    int    list, count, periods;
    real   amplitude, magnitude, degrees;
    if (!$value$plusargs("mode=%s", mode)) mode = "tx";
    if (!$value$plusargs("points=%s", points)) $fatal(1, "tone_tb: no +points=FILE");
    set_mode(mode);
    #1;
    dut.report();
    list = $fopen(points, "r");
    if (list == 0) $fatal(1, "tone_tb: cannot read %s", points);
    count = 0;
    while ($fscanf(list, "%s %f %f %f %d %s", port, amplitude, magnitude, degrees, periods, record) == 6) begin
      run_point(port, amplitude, magnitude, degrees, periods, record);
      count++;
    end
    if (!$feof(list)) $fatal(1, "tone_tb: unreadable line after %0d points in %s", count, points);
    $fclose(list);
    $display("tone_tb points = %0d", count);
    $finish(0);
  end

endmodule
