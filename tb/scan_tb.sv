`timescale 1ns / 1ps

module scan_tb;

  localparam integer NO_INTERRUPT = -1;
  localparam integer FINE_SPAN_MV = 20;

  harness #(.SEED(11)) bench ();

  logic [35:0] counts, expected;
  integer file;
  string path;
  integer steps = 0;

  // 10 mV steps on the whole range, 1 mV within 20 mV of a trip
  function automatic logic stepped(input integer level);
    stepped = (level % bench.COARSE_MV) == 0;
    for (int t = 0; t < 4; t++)
      if (level >= bench.trip_mv[t] - FINE_SPAN_MV && level <= bench.trip_mv[t] + FINE_SPAN_MV)
        stepped = 1'b1;
  endfunction

  task automatic sweep(input string plusarg, input integer direction);
    integer level;
    if (!$value$plusargs({plusarg, "=%s"}, path)) begin
      $display("scan: +%0s=FILE is missing", plusarg);
      $finish;
    end
    file = $fopen(path, "w");
    if (file == 0) begin
      $display("scan: can't write %0s", path);
      $finish;
    end
    for (int k = -bench.SEARCH_LIMIT_MV; k <= bench.SEARCH_LIMIT_MV; k++) begin
      level = direction * k;
      if (!stepped(level))
        continue;
      bench.set_test(level / 1000.0);
      bench.frame(bench.HOLD, NO_INTERRUPT, counts, expected);
      $fdisplay(file, "%.4f %0d %0d %0d %0d", level / 1000.0, counts[35:27], counts[26:18], counts[17:9], counts[8:0]);
      steps = steps + 1;
    end
    $fclose(file);
  endtask

  initial begin
    bench.reset_controller();
    bench.find_trips();
    sweep("rising", 1);
    sweep("falling", -1);
    $display("steps = %0d", steps);
    $display("failures = %0d", bench.failures);
    $finish;
  end

endmodule
