// Frame counter testbench
`timescale 1ns / 1ps

module pc_frame_counter_tb;

  localparam int SettleClocks = 20;
  localparam int SettleRestoreClocks = 4;
  localparam int RecoverClocks = 8;
  localparam int RecoverRestoreClocks = 2;
  localparam int ClearClocks = 2;
  localparam int Seed = 20261224;
  localparam int ReportLimit = 20;

  typedef enum {
    RANDOM,
    NONE_FIRED,
    ALL_FIRED,
    ALL_BUT_ONE,
    ONLY_RESET_PERIOD
  } pattern_t;

  logic       clk = 1'b1;
  logic       rst_n;
  logic       frame_sel;
  logic       dec;
  logic [9:0] count;
  logic       done;
  logic       over;
  logic       frst;
  logic       restore;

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

  // 10 MHz clock, high in the first half of each period
  always #50 clk = ~clk;

  // Reference model
  int         hold_left;
  int         restore_left;
  int         position;
  int         frame_length;
  int         fired;
  logic [9:0] model_count;
  logic       model_done;
  logic       model_over;
  logic       model_frst;
  logic       model_restore;

  always @(negedge clk or negedge rst_n) begin
    if (rst_n !== 1'b1) begin
      hold_left     = SettleClocks;
      restore_left  = SettleRestoreClocks;
      model_restore = 1'b1;
      position      = 0;
      fired       = 0;
      model_count = '0;
      model_done  = 1'b0;
      model_over  = 1'b0;
      model_frst  = 1'b1;
    end else if (hold_left > 0) begin
      // Settling after reset or recovering after an overload: restore periods, two periods that clear
      // C_f, then uncounted periods with FRST low, and FRST again for the first period of the frame
      model_done = 1'b0;
      hold_left--;
      restore_left--;
      if (restore_left == 0) model_restore = 1'b0;
      if (restore_left == -ClearClocks) model_frst = 1'b0;
      if (hold_left == 0) begin
        frame_length = frame_sel ? 1024 : 128;
        model_frst   = 1'b1;
      end
    end else begin
      // The decision of the first period falls in the integrator reset and is not counted
      if (position > 0 && dec === 1'b1) fired++;
      model_done = 1'b0;
      model_frst = 1'b0;
      if (position == frame_length - 1) begin
        model_count  = 10'(fired);
        model_over   = (fired == frame_length - 1);
        model_done   = 1'b1;
        model_frst   = 1'b1;
        fired        = 0;
        position     = 0;
        frame_length = frame_sel ? 1024 : 128;
        if (model_over) begin
          hold_left     = RecoverClocks;
          restore_left  = RecoverRestoreClocks;
          model_restore = 1'b1;
        end
      end else begin
        position++;
      end
    end
  end

  // Failure log
  int   failures = 0;
  int   checks = 0;
  logic armed = 1'b0;

  task automatic fail(string message);
    failures++;
    if (failures <= ReportLimit)
      $display("FAIL at %0t: %s (COUNT %0d, DONE %b, OVER %b, FRST %b, RESTORE %b)", $time, message, count, done,
               over, frst, restore);
  endtask

  // Compare every output with the model just after each clock edge
  always @(clk) begin
    #1;
    if (armed) begin
      checks++;
      if (count !== model_count) fail($sformatf("COUNT expected %0d", model_count));
      if (done !== model_done) fail($sformatf("DONE expected %b", model_done));
      if (over !== model_over) fail($sformatf("OVER expected %b", model_over));
      if (frst !== model_frst) fail($sformatf("FRST expected %b", model_frst));
      if (restore !== model_restore) fail($sformatf("RESTORE expected %b", model_restore));
    end
  end

  // Track unknown outputs once RST_N has been low for one clock
  logic [13:0] unknown_bits = '0;
  wire  [13:0] outputs = {count, done, over, frst, restore};

  always @(clk) begin
    #2;
    if (armed)
      for (int bit_index = 0; bit_index < 14; bit_index++)
        if ($isunknown(outputs[bit_index])) unknown_bits[bit_index] = 1'b1;
  end

  // Check that DONE lasts exactly one clock
  int done_run = 0;

  always @(negedge clk) begin
    #3;
    if (armed && rst_n === 1'b1) begin
      if (done === 1'b1) done_run++;
      else begin
        if (done_run > 1) fail($sformatf("DONE held for %0d clocks", done_run));
        done_run = 0;
      end
    end
  end

  // Frame log for the directed checks
  int frames_done = 0;
  int last_done_clock = 0;
  int last_frame_clocks = 0;
  int clock_number = 0;
  int recovery_before = 0;

  // Count a frame's clocks from the previous DONE, less the recovery clocks that follow an overload
  always @(negedge clk) begin
    clock_number++;
    #4;
    if (armed && done === 1'b1) begin
      frames_done++;
      last_frame_clocks = clock_number - last_done_clock - recovery_before;
      last_done_clock   = clock_number;
      recovery_before   = (over === 1'b1) ? RecoverClocks : 0;
    end
  end

  // Stimulus, set 5 ns after each rising edge for the decision at the next falling edge
  int       seed = Seed;
  pattern_t pattern = RANDOM;
  int       density = 50;
  int       skipped_position;
  int       random_frame_sel = 0;

  function automatic int draw(int range);
    return int'($unsigned($random(seed)) % range);
  endfunction

  always @(posedge clk) begin
    #5;
    case (pattern)
      NONE_FIRED:        dec = 1'b0;
      ALL_FIRED:         dec = 1'b1;
      ALL_BUT_ONE:       dec = (hold_left > 0 || position != skipped_position);
      ONLY_RESET_PERIOD: dec = (hold_left == 0 && position == 0);
      default:           dec = (draw(100) < density);
    endcase
    if (random_frame_sel > 0 && draw(random_frame_sel) == 0) frame_sel = ~frame_sel;
  end

  // Wait for the next DONE, then pick the position that ALL_BUT_ONE leaves out
  task automatic next_frame();
    int frames_before = frames_done;
    wait (frames_done == frames_before + 1);
    skipped_position = 1 + draw(frame_length - 1);
  endtask

  task automatic expect_frame(string name, int clocks, int expected_count, logic expected_over);
    next_frame();
    $display("%s: %0d clocks, COUNT %0d, OVER %b", name, last_frame_clocks, count, over);
    if (last_frame_clocks != clocks) fail($sformatf("%s lasted %0d clocks, expected %0d", name, last_frame_clocks, clocks));
    if (count !== 10'(expected_count)) fail($sformatf("%s COUNT expected %0d", name, expected_count));
    if (over !== expected_over) fail($sformatf("%s OVER expected %b", name, expected_over));
  endtask

  task automatic reset_for(int clocks, int offset);
    @(posedge clk);
    #(offset) rst_n = 1'b0;
    repeat (clocks) @(posedge clk);
    #20 rst_n = 1'b1;
  endtask

  task automatic run_edge_patterns(int length);
    $display("edge patterns, %0d-clock frames", length);
    pattern = NONE_FIRED;
    expect_frame("no decision fired", length, 0, 1'b0);
    pattern = ALL_FIRED;
    expect_frame("every decision fired", length, length - 1, 1'b1);
    pattern = ALL_BUT_ONE;
    expect_frame("all but one fired", length, length - 2, 1'b0);
    pattern = ONLY_RESET_PERIOD;
    expect_frame("only the reset period fired", length, 0, 1'b0);
    pattern = ALL_FIRED;
    expect_frame("every decision fired again", length, length - 1, 1'b1);
    pattern = RANDOM;
    next_frame();
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);
    $display("frame counter testbench, seed %0d", Seed);

    // Hold the reset for one clock from start-up
    rst_n = 1'bx;
    frame_sel = 1'bx;
    dec = 1'bx;
    #1 rst_n = 1'b0;
    frame_sel = 1'b0;
    dec = 1'b0;
    #99 armed = 1'b1;
    #20 rst_n = 1'b1;

    // Short frames first, then the edge patterns
    next_frame();
    $display("first 128-clock frame after reset at clock %0d", clock_number);
    for (int frame = 0; frame < 6; frame++) begin
      density = draw(101);
      next_frame();
    end
    run_edge_patterns(128);

    // Change FRAME_SEL in the middle of a short frame
    $display("FRAME_SEL raised mid-frame");
    repeat (60) @(posedge clk);
    frame_sel = 1'b1;
    density = 30;
    next_frame();
    $display("frame during the change: %0d clocks", last_frame_clocks);
    if (last_frame_clocks != 128) fail("short frame stretched by FRAME_SEL");
    next_frame();
    $display("following frame: %0d clocks", last_frame_clocks);
    if (last_frame_clocks != 1024) fail("FRAME_SEL not taken at the next frame");

    // Long frames
    for (int frame = 0; frame < 2; frame++) begin
      density = draw(101);
      next_frame();
    end
    run_edge_patterns(1024);

    // Lower FRAME_SEL in the middle of a long frame
    $display("FRAME_SEL lowered mid-frame");
    repeat (500) @(posedge clk);
    frame_sel = 1'b0;
    next_frame();
    if (last_frame_clocks != 1024) fail("long frame cut short by FRAME_SEL");
    next_frame();
    if (last_frame_clocks != 128) fail("FRAME_SEL not taken at the next frame");

    // Reset in the middle of frames, in either clock phase
    for (int trial = 0; trial < 8; trial++) begin
      frame_sel = draw(2);
      repeat (1 + draw(200)) @(posedge clk);
      $display("RST_N asserted mid-frame at %0t", $time);
      reset_for(1 + draw(3), (trial % 2) ? 70 : 20);
      density = draw(101);
      next_frame();
      next_frame();
    end

    // FRAME_SEL toggled at random through a run of frames
    $display("FRAME_SEL toggled at random");
    random_frame_sel = 300;
    for (int frame = 0; frame < 16; frame++) begin
      density = draw(101);
      next_frame();
    end
    random_frame_sel = 0;

    // Reset with the random stream still running, then the short edge patterns again
    frame_sel = 1'b0;
    reset_for(1, 35);
    next_frame();
    run_edge_patterns(128);

    #200;
    $display("%0d frames, %0d checks", frames_done, checks);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", $countones(unknown_bits));
    $display("finished");
    $finish;
  end

  // Give up if the frames stop
  initial begin
    #100ms;
    $display("timed out at %0t after %0d frames", $time, frames_done);
    $fatal(1, "frame counter testbench did not finish");
  end

endmodule
