`timescale 1ns / 1ps

module nensign_scan (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       start,
  input  logic [3:0] flag,
  output logic       scan_out,
  output logic       scan_valid,
  output logic       busy
);

  localparam int DISCARDED   = 2;
  localparam int CONVERSIONS = 256;
  localparam int SCAN_BITS   = 36;

  typedef enum logic [1:0] {IDLE, DISCARD, COUNT, SHIFT} state_t;

  state_t      state;
  logic [7:0]  index;
  logic [35:0] tally;  // counts of flags 0 to 3, flag 0 in the top bits

  // each edge samples the flags of the conversion that the previous edge started
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      index <= '0;
      tally <= '0;
    end else begin
      case (state)
        // start is looked at only here, so a start while busy is ignored
        // and a frame always runs to the end of its scan
        IDLE:
          if (start) begin
            state <= DISCARD;
            index <= '0;
            tally <= '0;
          end

        // the conversion that begins on the edge that samples start is the
        // first of the two discarded
        DISCARD:
          if (index == DISCARDED - 1) begin
            state <= COUNT;
            index <= '0;
          end else begin
            index <= index + 8'd1;
          end

        COUNT: begin
          tally <= {tally[35:27] + {8'd0, flag[0]},
                    tally[26:18] + {8'd0, flag[1]},
                    tally[17:9]  + {8'd0, flag[2]},
                    tally[8:0]   + {8'd0, flag[3]}};
          if (index == CONVERSIONS - 1) begin
            state <= SHIFT;
            index <= '0;
          end else begin
            index <= index + 8'd1;
          end
        end

        SHIFT: begin
          tally <= {tally[34:0], 1'b0};
          if (index == SCAN_BITS - 1) begin
            state <= IDLE;
            index <= '0;
          end else begin
            index <= index + 8'd1;
          end
        end

        default:
          state <= IDLE;
      endcase
    end
  end

  // outputs
  assign scan_valid = (state == SHIFT);
  assign scan_out   = scan_valid & tally[35];
  assign busy       = (state != IDLE);

endmodule
