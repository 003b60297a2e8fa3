// Random input traffic shared by the sequencer benches; the including module
// holds tx_en, rx_en, sleep, rst_n, ready, pa_on, pa_allowed, seed,
// case_name and fail().

function automatic realtime random_delay(input realtime low, input realtime high);
  int unsigned draw = $random(seed);
  return low + (high - low) * (draw % 10007) / 10006.0;
endfunction

// PA
// The PA starts on ready in TX. It must be off before tx_en falls, sleep
// rises or rst_n falls, and ready is its stop signal, not its permission.
int pa_bursts = 0;

always @(posedge ready)
  if (pa_allowed && tx_en === 1'b1) begin
    pa_on = 1'b1;
    pa_bursts++;
  end

always @(negedge ready) pa_on = 1'b0;

task automatic pa_stop();
  if (pa_on) begin
    pa_on = 1'b0;
    #(random_delay(1.0, 20.0));
  end
endtask

// RANDOM TRAFFIC
// Mostly short steps, with a long hold now and then so that ready comes and
// the PA runs.
task automatic random_traffic(input int steps);
  case_name = "random traffic";
  for (int step = 0; step < steps; step++) begin
    int unsigned pick;
    logic        tx_new;
    pick = $unsigned($random(seed)) % 16;
    #(random_delay(1.0, 700.0));
    case (pick)
      0, 1, 2: begin
        if (tx_en) pa_stop();
        tx_en = ~tx_en;
      end
      3, 4, 5, 6: rx_en = ~rx_en;
      7, 8: begin
        if (!sleep) pa_stop();
        sleep = ~sleep;
      end
      9: begin
        pa_stop();
        rst_n = 1'b0;
        #(random_delay(1.0, 100.0));
        rst_n = 1'b1;
      end
      10, 11: #(random_delay(5000.0, 8000.0));
      default: begin
        tx_new = $random(seed);
        if (tx_en && !tx_new) pa_stop();
        tx_en = tx_new;
        rx_en = $random(seed);
      end
    endcase
  end
endtask
