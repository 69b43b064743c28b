// Frame counter
`timescale 1ns / 1ps

module pc_frame_counter #(
    // Clocks with FRST held after RST_N rises. IN steps by a few millivolts when the integrator first
    // closes, and PDB's return after that step is counted if a frame has already begun. In the dark frame
    // of mismatch sample 1 at tt the return still adds 0.02 packet after 4 clocks and under 0.001 after
    // 8, so 8 leaves room for the slower corners.
    parameter int SETTLE_CLOCKS = 8
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       frame_sel,
    input  logic       dec,
    output logic [9:0] count,
    output logic       done,
    output logic       over,
    output logic       frst
);

  localparam logic [9:0] SettleLast = 10'(SETTLE_CLOCKS - 1);

  logic [9:0] period;
  logic [9:0] fired;
  logic       long_frame;
  logic       settling;

  wire  [9:0] last = long_frame ? 10'd1023 : 10'd127;
  wire  [9:0] total = fired + {9'd0, dec};

  // Sample DEC on the falling edge, half a period after each decision
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period     <= '0;
      fired      <= '0;
      long_frame <= 1'b0;
      settling   <= 1'b1;
      count      <= '0;
      done       <= 1'b0;
      over       <= 1'b0;
      frst       <= 1'b1;
    end else if (settling) begin
      // Keep the integrator in reset, then start the first frame with its own length
      if (period == SettleLast) begin
        settling   <= 1'b0;
        period     <= '0;
        long_frame <= frame_sel;
      end else begin
        period <= period + 10'd1;
      end
    end else begin
      done <= 1'b0;
      frst <= 1'b0;

      if (period == last) begin
        // Close the frame and take the new length for the next one
        count      <= total;
        over       <= (total == last);
        done       <= 1'b1;
        fired      <= '0;
        period     <= '0;
        long_frame <= frame_sel;
        frst       <= 1'b1;
      end else begin
        // Period 0 is the integrator reset, so its decision is not counted
        if (period != 0) fired <= total;
        period <= period + 10'd1;
      end
    end
  end

endmodule
