// Random input traffic shared by the sequencer benches; the including module
// holds tx_en, rx_en, sleep, rst_n, seed and case_name.

function automatic realtime random_delay(input realtime low, input realtime high);
  int unsigned draw = $random(seed);
  return low + (high - low) * (draw % 10007) / 10006.0;
endfunction

task automatic random_traffic(input int steps);
  case_name = "random traffic";
  for (int step = 0; step < steps; step++) begin
    int unsigned pick;
    pick = $unsigned($random(seed)) % 16;
    #(random_delay(1.0, 700.0));
    case (pick)
      0, 1, 2, 3: tx_en = ~tx_en;
      4, 5, 6, 7: rx_en = ~rx_en;
      8, 9:       sleep = ~sleep;
      10: begin
        rst_n = 1'b0;
        #(random_delay(1.0, 100.0));
        rst_n = 1'b1;
      end
      default: begin
        tx_en = $random(seed);
        rx_en = $random(seed);
      end
    endcase
  end
endtask
