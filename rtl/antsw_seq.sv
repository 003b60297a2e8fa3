// Break-before-make sequencer for the gate and bias lines of the three switch stacks.
`timescale 1ns / 1ps

module antsw_seq (
  input  logic clk,
  input  logic rst_n,
  input  logic tx_en, rx_en, sleep,
  output logic tx_gate, tx_bias, rx_gate, rx_bias, sh_gate, sh_bias,
  output logic low_en,  // low bias running
  output logic ready    // mode asked for is held and settled
);

  localparam logic [6:0] DeadCycles  = 7'd8;
  localparam logic [6:0] ReadyCycles = 7'd127;

  // RESET AND SLEEP
  logic       isolate_n;  // low while rst_n or sleep forces every stack off
  logic [1:0] run_sync;
  logic       run;

  assign isolate_n = rst_n & ~sleep;

  // The low bias runs in reset too, so leaving reset needs no start-up time.
  assign low_en = ~sleep;

  // The free-running flops take the falling edge, so their outputs change half
  // a cycle away from the gated clock. On the rising edge they race the clock
  // gate's insertion delay, and without a clock tree the gated flops then see
  // the new sample one cycle early.
  always_ff @(negedge clk or negedge isolate_n)
    if (!isolate_n) run_sync <= 2'b00;
    else            run_sync <= {run_sync[0], 1'b1};

  assign run = run_sync[1];

  // INPUT SYNCHRONISERS
  logic [1:0] tx_sync, rx_sync;

  always_ff @(negedge clk or negedge rst_n)
    if (!rst_n) begin
      tx_sync <= 2'b00;
      rx_sync <= 2'b00;
    end else begin
      tx_sync <= {tx_sync[0], tx_en};
      rx_sync <= {rx_sync[0], rx_en};
    end

  // TWO-SAMPLE FILTER AND MODE DECODE
  logic       tx_seen, rx_seen;  // sample of the previous cycle
  logic       tx_held, rx_held;  // inputs as counted
  logic       tx_next, rx_next;
  logic       want_tx, want_rx, want_sh;
  logic       asleep;            // every stack off, as reset and sleep leave them
  logic       confirmed;         // both inputs equal in two samples
  logic       mode_change;
  logic [6:0] count;             // dead time, then ready
  logic       ready_q;

  assign tx_next = (tx_sync[1] == tx_seen) ? tx_sync[1] : tx_held;
  assign rx_next = (rx_sync[1] == rx_seen) ? rx_sync[1] : rx_held;

  assign want_tx = tx_next;
  assign want_rx = ~tx_next & rx_next;
  assign want_sh = ~want_rx;

  assign asleep    = tx_bias & rx_bias & sh_bias;
  assign confirmed = (tx_sync[1] == tx_seen) & (rx_sync[1] == rx_seen);

  // Leaving reset or sleep waits for the filter, so the first bias edge goes
  // straight to the mode asked for.
  assign mode_change = asleep ? confirmed
                              : (want_tx != tx_held) || (want_rx != (~tx_held & rx_held));

  // MODE HELD AT THE PINS AND THE SECOND STAGE
  logic pins_held, second_held;

  assign pins_held   = tx_held ? tx_en : ~tx_en & (rx_en == rx_held);
  assign second_held = tx_held ? tx_sync[1] : ~tx_sync[1] & (rx_sync[1] == rx_held);

  // CLOCK GATE
  // While the gate is shut the seen and held flops equal the synchronised
  // inputs, so the filter loses no sample when it skips a cycle.
  logic enable, gated_clk;

  assign enable = run & ((tx_sync[1] != tx_held) | (rx_sync[1] != rx_held) |
                         (tx_seen != tx_held) | (rx_seen != rx_held) |
                         (count != 7'd0) | asleep);

  sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(enable), .GCLK(gated_clk));

  // SEQUENCE
  always_ff @(posedge gated_clk or negedge run)
    if (!run) begin
      tx_seen <= 1'b0;
      rx_seen <= 1'b0;
      tx_held <= 1'b0;
      rx_held <= 1'b0;
      count   <= 7'd0;
      ready_q <= 1'b0;
      tx_gate <= 1'b0;
      tx_bias <= 1'b1;
      rx_gate <= 1'b0;
      rx_bias <= 1'b1;
      sh_gate <= 1'b0;
      sh_bias <= 1'b1;
    end else begin
      tx_seen <= tx_sync[1];
      rx_seen <= rx_sync[1];
      tx_held <= tx_next;
      rx_held <= rx_next;

      if (mode_change) begin
        // Bias lines and falling series gates move now, a rising series
        // gate waits for the dead time, and the shunt only turns on here.
        tx_bias <= ~want_tx;
        rx_bias <= ~want_rx;
        sh_bias <= ~want_sh;
        tx_gate <= tx_gate & want_tx;
        rx_gate <= rx_gate & want_rx;
        sh_gate <= sh_gate | want_sh;
        count   <= 7'd1;
        ready_q <= 1'b0;
      end else if (count == DeadCycles) begin
        tx_gate <= want_tx;
        rx_gate <= want_rx;
        sh_gate <= want_sh;
        count   <= count + 7'd1;
      end else if (count == ReadyCycles) begin
        ready_q <= second_held;
        count   <= 7'd0;
      end else if (count != 7'd0) begin
        count <= count + 7'd1;
      end else begin
        // A sample of another mode clears ready_q one edge before the filter
        // can take it, so the held mode never moves under a high ready_q and
        // ready cannot pulse at a mode change. A rejected sample restores it.
        ready_q <= second_held & ~asleep;
      end
    end

  // READY
  // ready falls within gate delays of a pin that asks for another mode. A
  // one-sample glitch that has already ended takes it down again while the
  // sample sits in the second synchroniser stage; the first stage may be
  // metastable and is left out.
  assign ready = ready_q & rst_n & ~sleep & pins_held & second_held;

endmodule
