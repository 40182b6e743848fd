`timescale 1ns / 1ps

module harness #(parameter integer SEED = 1);

  localparam real PERIOD = 5.0;
  localparam real INPUT_DELAY = 2.0;
  localparam real VCM_LEVEL = 0.6;
  localparam real VRST_LEVEL = 0.85;
  localparam real VDD_LEVEL = 1.2;
  localparam integer BANDS = 8;
  localparam integer DISCARDED = 2;
  localparam integer CONVERSIONS = 256;
  localparam integer SCAN_BITS = 36;
  localparam integer COUNT_BITS = 9;
  localparam integer FRAME_EDGES = DISCARDED + CONVERSIONS + SCAN_BITS;
  localparam integer FRAME_WAIT = FRAME_EDGES + 16;
  localparam integer RECORD_LENGTH = 4096;

  // trip search in test mode, TVT in millivolts from VCM
  localparam integer SEARCH_LIMIT_MV = 350;
  localparam integer COARSE_MV = 10;
  localparam integer SEARCH_CONVERSIONS = 32;

  // frame patterns
  localparam integer HOLD = 0;
  localparam integer FAR_CYCLE = 1;
  localparam integer NEAR_CYCLE = 2;

  `include "vectors.svh"

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic start = 1'b0;
  logic test = 1'b0;
  real vin [BANDS];
  real tvt = VCM_LEVEL;
  logic flag0, flag1, flag2, flag3;
  logic scan_out, scan_valid, busy;

  integer rise = 0;
  logic [3:0] record [RECORD_LENGTH];
  integer failures = 0;
  integer frames_started = 0;
  integer frames_received = 0;
  logic [SCAN_BITS-1:0] shift = '0;
  integer bits = 0;
  logic [SCAN_BITS-1:0] received [1024];
  integer ones [4];
  integer trip_mv [4];

  initial
    for (int j = 0; j < BANDS; j++)
      vin[j] = VCM_LEVEL;

  always #(PERIOD / 2.0) clk = ~clk;

  nensign_model #(.SEED(SEED)) model (
    .VIN0(vin[0]), .VIN1(vin[1]), .VIN2(vin[2]), .VIN3(vin[3]),
    .VIN4(vin[4]), .VIN5(vin[5]), .VIN6(vin[6]), .VIN7(vin[7]),
    .VCM(VCM_LEVEL), .VRST(VRST_LEVEL), .TVT(tvt), .TEST(test), .CLK(clk),
    .FLAG0(flag0), .FLAG1(flag1), .FLAG2(flag2), .FLAG3(flag3),
    .VDD(VDD_LEVEL), .VSS(0.0)
  );

  nensign_scan controller (
    .clk(clk), .rst_n(rst_n), .start(start), .flag({flag3, flag2, flag1, flag0}),
    .scan_out(scan_out), .scan_valid(scan_valid), .busy(busy)
  );

  // flags of conversion rise - 1, read on the edge that the controller samples
  // them on, in a ring that holds more than a frame
  always @(posedge clk) begin
    if (rise > 0)
      record[(rise - 1) % RECORD_LENGTH] = {flag3, flag2, flag1, flag0};
    rise = rise + 1;
  end

  // scan receiver, sampling mid-cycle; $isunknown is avoided because Icarus
  // can return 1 for a known concatenation
  always @(negedge clk) begin
    if ((^{scan_valid, busy, scan_out}) === 1'bx) begin
      failures = failures + 1;
      $display("controller: unknown output at conversion %0d", rise - 1);
    end else if (scan_valid) begin
      shift = {shift[SCAN_BITS-2:0], scan_out};
      bits = bits + 1;
    end else if (bits != 0) begin
      if (bits != SCAN_BITS) begin
        failures = failures + 1;
        $display("controller: frame of %0d bits, not %0d", bits, SCAN_BITS);
      end
      if (busy) begin
        failures = failures + 1;
        $display("controller: busy still high after the scan at conversion %0d", rise - 1);
      end
      if (frames_received < 1024)
        received[frames_received] = shift;
      frames_received = frames_received + 1;
      bits = 0;
    end
  end

  // wait for the next edge, then change inputs inside the pins' window
  task automatic step();
    @(posedge clk);
    #(INPUT_DELAY);
  endtask

  task automatic set_normal();
    test = 1'b0;
    tvt = VCM_LEVEL;
  endtask

  task automatic set_test(input real level);
    test = 1'b1;
    tvt = VCM_LEVEL + level;
    for (int j = 0; j < BANDS; j++)
      vin[j] = VCM_LEVEL;
  endtask

  // inputs for conversion index of a frame
  task automatic apply(input integer pattern, input integer index);
    for (int j = 0; j < BANDS; j++)
      if (pattern == FAR_CYCLE)
        vin[j] = VCM_LEVEL + far_vectors[index % FAR_VECTORS_COUNT][j];
      else if (pattern == NEAR_CYCLE)
        vin[j] = VCM_LEVEL + near_vectors[index % NEAR_VECTORS_COUNT][j];
  endtask

  task automatic reset_controller();
    rst_n = 1'b0;
    repeat (3) step();
    rst_n = 1'b1;
    repeat (2) step();
  endtask

  // ones of each flag over the counted conversions of a frame
  function automatic logic [SCAN_BITS-1:0] tally(input integer first);
    logic [COUNT_BITS-1:0] count [4];
    for (int t = 0; t < 4; t++)
      count[t] = '0;
    for (int n = first + DISCARDED; n < first + DISCARDED + CONVERSIONS; n++)
      for (int t = 0; t < 4; t++)
        count[t] = count[t] + record[n % RECORD_LENGTH][t];
    tally = {count[0], count[1], count[2], count[3]};
  endfunction

  // ones of each flag at one TVT, on the model alone
  task automatic measure(input integer level_mv);
    integer first;
    set_test(level_mv / 1000.0);
    first = rise;
    repeat (DISCARDED + SEARCH_CONVERSIONS + 1)
      step();
    for (int t = 0; t < 4; t++) begin
      ones[t] = 0;
      for (int n = first + DISCARDED; n < first + DISCARDED + SEARCH_CONVERSIONS; n++)
        ones[t] = ones[t] + record[n % RECORD_LENGTH][t];
    end
  endtask

  // each flag's trip to 1 mV, a coarse pass on the whole range and then
  // a fine one around the coarse point
  task automatic find_trips();
    integer distance [4];
    integer centre [4];
    for (int t = 0; t < 4; t++) begin
      distance[t] = SEARCH_CONVERSIONS + 1;
      trip_mv[t] = 0;
    end
    for (int level = -SEARCH_LIMIT_MV; level <= SEARCH_LIMIT_MV; level += COARSE_MV) begin
      measure(level);
      for (int t = 0; t < 4; t++)
        if ((2 * ones[t] - SEARCH_CONVERSIONS) ** 2 < distance[t]) begin
          distance[t] = (2 * ones[t] - SEARCH_CONVERSIONS) ** 2;
          trip_mv[t] = level;
        end
    end
    for (int t = 0; t < 4; t++) begin
      centre[t] = trip_mv[t];
      distance[t] = SEARCH_CONVERSIONS ** 2 + 1;
      for (int level = centre[t] - COARSE_MV; level <= centre[t] + COARSE_MV; level++) begin
        measure(level);
        if ((2 * ones[t] - SEARCH_CONVERSIONS) ** 2 < distance[t]) begin
          distance[t] = (2 * ones[t] - SEARCH_CONVERSIONS) ** 2;
          trip_mv[t] = level;
        end
      end
    end
  endtask

  // one frame from start to scan; a second start at interrupt (when >= 0) must be ignored
  task automatic frame(input integer pattern, input integer interrupt,
                       output logic [SCAN_BITS-1:0] counts, output logic [SCAN_BITS-1:0] expected);
    integer first, waited, earlier;
    waited = 0;
    while (busy !== 1'b0 && waited < FRAME_WAIT) begin
      step();
      waited = waited + 1;
    end
    if (busy !== 1'b0) begin
      failures = failures + 1;
      $display("controller: busy stuck before conversion %0d", rise);
    end
    earlier = frames_received;
    first = rise;
    apply(pattern, 0);
    start = 1'b1;
    frames_started = frames_started + 1;
    waited = 0;
    while (frames_received == earlier && waited < FRAME_WAIT) begin
      step();
      waited = waited + 1;
      start = (waited == interrupt);
      apply(pattern, rise - first);
      if (waited == 1 && busy !== 1'b1) begin
        failures = failures + 1;
        $display("controller: busy low after start at conversion %0d", first);
      end
    end
    start = 1'b0;
    expected = tally(first);
    if (frames_received == earlier) begin
      failures = failures + 1;
      counts = 'x;
      $display("controller: frame started at conversion %0d never received", first);
    end else begin
      counts = received[earlier];
      for (int t = 0; t < 4; t++)
        if (counts[SCAN_BITS - 1 - COUNT_BITS * t -: COUNT_BITS] !== expected[SCAN_BITS - 1 - COUNT_BITS * t -: COUNT_BITS]) begin
          failures = failures + 1;
          $display("controller: frame at conversion %0d, flag %0d counted %0d, model tally %0d", first, t,
                   counts[SCAN_BITS - 1 - COUNT_BITS * t -: COUNT_BITS],
                   expected[SCAN_BITS - 1 - COUNT_BITS * t -: COUNT_BITS]);
        end
    end
  endtask

endmodule
