`timescale 1ns / 1ps

module controller_tb;

  localparam integer NO_INTERRUPT = -1;
  localparam integer INTERRUPT_COUNT = 100;
  localparam integer INTERRUPT_SCAN = 270;

  harness #(.SEED(7)) bench ();

  logic [35:0] counts, expected;
  integer between = 0;

  // counts strictly between 0 and 256
  task automatic note(input logic [35:0] value);
    for (int t = 0; t < 4; t++)
      if (value[35 - 9 * t -: 9] != 0 && value[35 - 9 * t -: 9] != 256)
        between = between + 1;
  endtask

  initial begin
    bench.reset_controller();

    // normal mode
    bench.set_normal();
    bench.frame(bench.FAR_CYCLE, NO_INTERRUPT, counts, expected);
    note(counts);
    bench.frame(bench.NEAR_CYCLE, NO_INTERRUPT, counts, expected);
    note(counts);
    bench.apply(bench.NEAR_CYCLE, 6);
    bench.frame(bench.HOLD, NO_INTERRUPT, counts, expected);
    note(counts);

    // a second start while counting and while scanning, both ignored
    bench.frame(bench.FAR_CYCLE, INTERRUPT_COUNT, counts, expected);
    note(counts);
    bench.frame(bench.NEAR_CYCLE, INTERRUPT_SCAN, counts, expected);
    note(counts);

    // test mode near each trip, then at both ends of the range
    bench.find_trips();
    for (int t = 0; t < 4; t++) begin
      bench.set_test(bench.trip_mv[t] / 1000.0);
      bench.frame(bench.HOLD, NO_INTERRUPT, counts, expected);
      note(counts);
      $display("trip search: flag %0d near %0d mV, counts %0d %0d %0d %0d", t, bench.trip_mv[t],
               counts[35:27], counts[26:18], counts[17:9], counts[8:0]);
    end
    bench.set_test(0.4);
    bench.frame(bench.HOLD, NO_INTERRUPT, counts, expected);
    bench.set_test(-0.4);
    bench.frame(bench.HOLD, NO_INTERRUPT, counts, expected);

    // no frame may follow the last start
    repeat (bench.FRAME_WAIT) bench.step();
    if (bench.frames_received != bench.frames_started) begin
      bench.failures = bench.failures + 1;
      $display("controller: %0d frames received for %0d starts", bench.frames_received, bench.frames_started);
    end

    $display("frames = %0d", bench.frames_started);
    $display("counts_between = %0d", between);
    $display("failures = %0d", bench.failures);
    $finish;
  end

endmodule
