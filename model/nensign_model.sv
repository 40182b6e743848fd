`timescale 1ns / 1fs

module nensign_model #(
  parameter integer SEED = 1,
  parameter real NOISE = 1.0
) (
  input real VIN0,
  input real VIN1,
  input real VIN2,
  input real VIN3,
  input real VIN4,
  input real VIN5,
  input real VIN6,
  input real VIN7,
  input real VCM,
  input real VRST,
  input real TVT,
  input logic TEST,
  input logic CLK,
  output logic FLAG0,
  output logic FLAG1,
  output logic FLAG2,
  output logic FLAG3,
  input real VDD,
  input real VSS
);

  localparam integer FLAGS = 4;
  localparam integer BANDS = 8;
  localparam integer NODE_UNITS = 25;

  // weight[flag][band] and the figures of one corner
  `include "weights.svh"
  `include `NENSIGN_PARAMS

  integer seed = SEED;
  real band [0:BANDS-1];
  real period = 5.0;
  realtime last_rise = -1.0;
  logic [FLAGS-1:0] flag = 'x;

  assign {FLAG3, FLAG2, FLAG1, FLAG0} = flag;

  function automatic integer units(input integer row, input integer side);
    units = 0;
    for (int j = 0; j < BANDS; j++)
      if (side * weight[row][j] > 0)
        units += side * weight[row][j];
  endfunction

  // node pair difference in volts, with TEST high only the P node's test unit moves
  function automatic real pair_difference(input integer row);
    real positive, negative;
    positive = 0.0;
    negative = 0.0;
    if (TEST) begin
      positive = TVT - VCM;
    end else begin
      for (int j = 0; j < BANDS; j++) begin
        if (weight[row][j] > 0)
          positive += weight[row][j] * (band[j] - VCM);
        else
          negative -= weight[row][j] * (band[j] - VCM);
      end
    end
    pair_difference = (attenuation_p[row] * positive - attenuation_n[row] * negative) / NODE_UNITS;
  endfunction

  // kick-back on the node pair, volts
  function automatic real kick(input integer row);
    real k;
    k = TEST ? k_test : k_normal;
    kick = k * (units(row, 1) - units(row, -1)) * (attenuation_p[row] + attenuation_n[row]) / 2 / NODE_UNITS;
  endfunction

  // from the CLK pin, ns
  function automatic real decision_time(input integer row, input real difference);
    if (difference == 0.0)
      decision_time = 1.0e9;
    else
      decision_time = time_2mv[row] + tau[row] * $ln(2.0e-3 / (difference < 0.0 ? -difference : difference));
  endfunction

  function automatic real gaussian();
    gaussian = $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  always @(posedge CLK) begin
    if (last_rise >= 0.0)
      period = $realtime - last_rise;
    last_rise = $realtime;
    band = '{VIN0, VIN1, VIN2, VIN3, VIN4, VIN5, VIN6, VIN7};

    for (int t = 0; t < FLAGS; t++) begin
      real difference, delay;
      difference = pair_difference(t) + offset[t] + kick(t) + NOISE * noise_rms * gaussian();
      delay = decision_time(t, difference);

      // a decision later than the next rise leaves the flag as it was
      if (delay < period)
        flag[t] <= #(delay) difference > 0.0;
    end
  end

endmodule
