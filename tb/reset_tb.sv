`timescale 1ns / 1ps

module reset_tb;

  localparam real PERIOD = 5.0;
  localparam real INPUT_DELAY = 2.0;
  localparam integer FRAME_EDGES = 2 + 256 + 36;

  logic clk = 1'bx;
  logic rst_n = 1'bx;
  logic start = 1'bx;
  logic [3:0] flag = 'x;
  logic scan_out, scan_valid, busy;
  logic running = 1'b0;
  integer unknown = 0;
  integer checks = 0;

  nensign_scan controller (
    .clk(clk), .rst_n(rst_n), .start(start), .flag(flag),
    .scan_out(scan_out), .scan_valid(scan_valid), .busy(busy)
  );

  always begin
    wait (running);
    #(PERIOD / 2.0) clk = 1'b1;
    #(PERIOD / 2.0) clk = 1'b0;
  end

  task automatic check(input string when);
    logic [2:0] outputs;
    outputs = {scan_out, scan_valid, busy};
    checks = checks + 3;
    for (int k = 0; k < 3; k++)
      if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) begin
        unknown = unknown + 1;
        $display("reset: output %0s is %b %0s", k == 0 ? "busy" : k == 1 ? "scan_valid" : "scan_out",
                 outputs[k], when);
      end
  endtask

  task automatic step();
    @(posedge clk);
    #(INPUT_DELAY);
  endtask


  initial begin
    #1 rst_n = 1'b0;
    #1 check("in reset, before any clock");
    running = 1'b1;
    repeat (4) step();
    check("in reset, clocked");
    start = 1'b0;
    rst_n = 1'b1;

    // idle with the flags still unknown
    repeat (8) begin
      step();
      check("after reset, idle");
    end

    // a frame whose two discarded conversions have unknown flags
    start = 1'b1;
    step();
    start = 1'b0;
    check("after start");
    repeat (2) begin
      step();
      check("in the discarded conversions");
    end
    for (int n = 0; n < FRAME_EDGES + 8; n++) begin
      flag = 4'(n * 5 + n / 3);
      step();
      check("in a frame");
    end

    // reset between edges in a frame, inputs unknown again
    start = 1'b1;
    step();
    start = 1'b0;
    repeat (40) step();
    #1 start = 1'bx;
    flag = 'x;
    rst_n = 1'b0;
    #0.5 check("in reset, mid-frame");
    step();
    start = 1'b0;
    rst_n = 1'b1;
    repeat (8) begin
      step();
      check("after a mid-frame reset");
    end

    $display("reset_checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
