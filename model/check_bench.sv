`timescale 1ns / 1fs

module check_bench;
  localparam real PERIOD = 5.0;

  real vin [0:7];
  real vcm = 0.6, vrst = 0.85, tvt = 0.6, vdd = 1.2, vss = 0.0;
  logic test = 0, clk = 0;
  wire [3:0] flag;
  string vectors_name, flags_name;
  integer vectors, flags, count, conversion;

  nensign_model #(.SEED(2027)) dut (
    .VIN0(vin[0]), .VIN1(vin[1]), .VIN2(vin[2]), .VIN3(vin[3]),
    .VIN4(vin[4]), .VIN5(vin[5]), .VIN6(vin[6]), .VIN7(vin[7]),
    .VCM(vcm), .VRST(vrst), .TVT(tvt), .TEST(test), .CLK(clk),
    .FLAG0(flag[0]), .FLAG1(flag[1]), .FLAG2(flag[2]), .FLAG3(flag[3]), .VDD(vdd), .VSS(vss));

  initial begin
    if (!$value$plusargs("vectors=%s", vectors_name) || !$value$plusargs("flags=%s", flags_name))
      $fatal(1, "give +vectors=FILE and +flags=FILE");
    vectors = $fopen(vectors_name, "r");
    flags = $fopen(flags_name, "w");
    if (vectors == 0 || flags == 0)
      $fatal(1, "can't open %s or %s", vectors_name, flags_name);
    foreach (vin[j]) vin[j] = vcm;

    // a vector is applied at CLK fall and decided at the next rise; its flags are read just before
    // the rise after, because a slow decision may land late in the cycle
    conversion = 0;
    while (!$feof(vectors)) begin
      count = $fscanf(vectors, "%f %f %f %f %f %f %f %f\n", vin[0], vin[1], vin[2], vin[3], vin[4], vin[5], vin[6], vin[7]);
      if (count != 8)
        $fatal(1, "vector %0d: read %0d of 8 bands", conversion, count);
      #(PERIOD / 2 - 0.1);
      if (conversion > 0)
        $fdisplay(flags, "%0d %b", conversion - 1, flag);
      #0.1 clk = 1;
      #(PERIOD / 2) clk = 0;
      conversion++;
    end
    #(PERIOD / 2 - 0.1);
    $fdisplay(flags, "%0d %b", conversion - 1, flag);
    $fclose(flags);
    $finish;
  end
endmodule
