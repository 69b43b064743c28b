// Frame counter start after reset
`timescale 1ns / 1ps

module frame_start_tb;

  localparam int SettleClocks = 20;
  localparam int SettleRestoreClocks = 4;
  localparam int ClearClocks = 2;
  localparam int Frames = 2;

  logic       clk = 1'b1;
  logic       rst_n;
  logic       frame_sel;
  logic       dec = 1'b0;
  logic [9:0] count;
  logic       done;
  logic       over;
  logic       frst;
  logic       restore;

  int falling = 0;
  int failures = 0;
  int frame_clocks;
  int done_seen = 0;
  int expected;

  pc_frame_counter dut (
      .clk(clk),
      .rst_n(rst_n),
      .frame_sel(frame_sel),
      .dec(dec),
      .count(count),
      .done(done),
      .over(over),
      .frst(frst),
      .restore(restore)
  );

  // 10 MHz clock, high in the first half of each period as in the decks
  always #50 clk = ~clk;

  // DEC high in every third period, set after each rising edge
  always @(posedge clk) dec <= #5 ((falling + 1) % 3 == 0);

  function automatic int pattern_count(int first, int final_edge);
    int total = 0;
    for (int edge_number = first; edge_number <= final_edge; edge_number++)
      if (edge_number % 3 == 0) total++;
    return total;
  endfunction

  task automatic fail(string message);
    failures++;
    if (failures <= 10)
      $display("FAIL at %0t, falling edge %0d: %s (COUNT %b, DONE %b, OVER %b, FRST %b, RESTORE %b)", $time, falling,
               message, count, done, over, frst, restore);
  endtask

  // Count the falling edges after RST_N rises, and check the outputs just after each
  always @(negedge clk) begin
    if (rst_n === 1'b1) falling++;
    #1;
    if ((^{count, done, over, frst, restore}) === 1'bx) fail("unknown output");
    if (rst_n === 1'b1 && falling < SettleRestoreClocks + ClearClocks && frst !== 1'b1)
      fail("FRST low in a restore or clearing period");
    if (rst_n === 1'b1 && falling >= SettleRestoreClocks + ClearClocks && falling < SettleClocks && frst !== 1'b0)
      fail("FRST high in the uncounted frame");
    if (rst_n === 1'b1 && falling == SettleClocks && frst !== 1'b1) fail("FRST low at the first frame start");
    if (rst_n === 1'b1 && restore !== (falling < SettleRestoreClocks))
      fail($sformatf("RESTORE %b after %0d falling edges", restore, falling));
    if (done === 1'b1) begin
      done_seen++;
      expected = pattern_count(SettleClocks + frame_clocks * (done_seen - 1) + 2,
                               SettleClocks + frame_clocks * done_seen);
      $display("DONE %0d at falling edge %0d: count %0d, over %0d", done_seen, falling, count, over);
      if (falling != SettleClocks + frame_clocks * done_seen)
        fail($sformatf("DONE expected at falling edge %0d", SettleClocks + frame_clocks * done_seen));
      if (count != expected) fail($sformatf("count %0d, expected %0d", count, expected));
      if (over !== 1'b0) fail("OVER set by a frame below full scale");
    end
  end

  initial begin
    $timeformat(-9, 0, " ns", 0);
    if (!$value$plusargs("frame_sel=%d", frame_sel)) frame_sel = 1'b0;
    frame_clocks = frame_sel ? 1024 : 128;
    $display("FRAME_SEL held at %0d through reset, %0d-clock frames", frame_sel, frame_clocks);

    // Apply the reset for about one clock period, as the decks do
    #1 rst_n = 1'b0;
    #5;
    if ((^{count, done, over, frst, restore}) === 1'bx) fail("unknown output in reset");
    #114 rst_n = 1'b1;

    wait (done_seen == Frames);
    #200;
    if (done_seen != Frames) fail("extra DONE");
    $display("%0d frames read, %0d failures", done_seen, failures);
    if (failures == 0) $display("PASS");
    else $display("FAILED");
    $finish;
  end

  // Give up if DONE never comes
  initial begin
    #((SettleClocks + Frames * 1024 + 20) * 100);
    fail("timed out waiting for DONE");
    $display("FAILED");
    $finish;
  end

endmodule
