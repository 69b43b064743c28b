// Frame counter
`timescale 1ns / 1ps

module pc_frame_counter #(
    // Clocks before the first frame after RST_N rises. The first RESTORE clocks close the integrator in
    // unity gain, which gives IN its level. The next two clear C_f as every frame start does, the first
    // from the restore level and the second from near VTHR, and the loop then runs uncounted for
    // 1.4 us, so that PDB has returned from them and the first frame starts as every later frame does.
    parameter int SETTLE_CLOCKS = 20,
    parameter int SETTLE_RESTORE_CLOCKS = 4,
    // Clocks after a frame that set OVER, in the same order. The overload leaves IN far below its
    // level, and the restore clocks (with IN shorted to PDB) bring it back.
    parameter int RECOVER_CLOCKS = 8,
    parameter int RECOVER_RESTORE_CLOCKS = 2,
    parameter int CLEAR_CLOCKS = 2
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       frame_sel,
    input  logic       dec,
    output logic [9:0] count,
    output logic       done,
    output logic       over,
    output logic       frst,
    output logic       restore
);

  localparam logic [9:0] SettleLast = 10'(SETTLE_CLOCKS - 1);
  localparam logic [9:0] SettleRestoreLast = 10'(SETTLE_RESTORE_CLOCKS - 1);
  localparam logic [9:0] RecoverLast = 10'(RECOVER_CLOCKS - 1);
  localparam logic [9:0] RecoverRestoreLast = 10'(RECOVER_RESTORE_CLOCKS - 1);

  logic [9:0] period;
  logic [9:0] fired;
  logic       long_frame;
  logic       holding;
  logic       recovering;

  wire  [9:0] last = long_frame ? 10'd1023 : 10'd127;
  wire  [9:0] total = fired + {9'd0, dec};
  wire  [9:0] hold_last = recovering ? RecoverLast : SettleLast;
  wire  [9:0] restore_last = recovering ? RecoverRestoreLast : SettleRestoreLast;

  // Sample DEC on the falling edge, half a period after each decision
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      period     <= '0;
      fired      <= '0;
      long_frame <= 1'b0;
      holding    <= 1'b1;
      recovering <= 1'b0;
      count      <= '0;
      done       <= 1'b0;
      over       <= 1'b0;
      frst       <= 1'b1;
      restore    <= 1'b1;
    end else if (holding) begin
      // Restore, clear C_f twice and let the loop run, then start a frame with its own length
      done <= 1'b0;
      if (period == restore_last) restore <= 1'b0;
      if (period == restore_last + 10'(CLEAR_CLOCKS)) frst <= 1'b0;
      if (period == hold_last) begin
        holding    <= 1'b0;
        period     <= '0;
        long_frame <= frame_sel;
        frst       <= 1'b1;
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

        // Recover from an overload before the next frame
        if (total == last) begin
          holding    <= 1'b1;
          recovering <= 1'b1;
          restore    <= 1'b1;
        end
      end else begin
        // Period 0 clears the integrator, so its decision is not counted
        if (period != 0) fired <= total;
        period <= period + 10'd1;
      end
    end
  end

endmodule
