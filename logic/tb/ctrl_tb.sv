`timescale 1ns/1ps

// Self-checking bench of leaquad_ctrl, for the RTL and for the synthesised
// netlist (the same ports). An SPI master in mode 0 at 10 MHz writes and reads
// the register while ctrl_monitor watches the outputs; the scenarios are reset,
// a write of every SEL, readback, frames of 15 and 17 bits, a rewrite of the
// same SEL, a range change alone, a reset in the middle of a gap, a frame that
// lands in a gap, and a reset while connected. RANGE is checked against the
// register after every frame. It prints each failure, then checks and failures.
module ctrl_tb;
  localparam real CLK_FAST_NS = 31.25;   // 32 MHz
  localparam real CLK_SLOW_NS = 500.0;   // 2 MHz, for the frame that lands in a gap
  localparam real SCLK_HALF_NS = 50.0;   // 10 MHz
  localparam real CSB_HIGH_NS = 100.0;   // CSB high between frames
  localparam int  SETTLE_CYCLES = 20;    // CLK cycles after a frame for the sequencer
  localparam real FRAME_LOW_NS = 2 * SCLK_HALF_NS + 16 * 2 * SCLK_HALF_NS;  // CSB low, 16 bits

  real  clk_period_ns = CLK_FAST_NS;
  logic CLK = 1'b0;
  logic RSTB = 1'b1;
  logic SCLK = 1'b0;
  logic CSB = 1'b1;
  logic SDI = 1'b0;
  wire        SDO;
  wire [7:0]  SW;
  wire        RANGE;

  logic [15:0] expected_reg = '0;   // what the register should hold
  logic [31:0] readback;            // SDO, sampled on each SCLK rising edge of the last frame
  realtime     frame_end_ns;        // CSB rising of the last frame
  logic [2:0]  order [8];           // SEL of the writes of every SEL, each unlike the one before
  initial order = '{3'd5, 3'd0, 3'd7, 3'd1, 3'd6, 3'd2, 3'd4, 3'd3};

  leaquad_ctrl dut (
    .CLK (CLK), .RSTB (RSTB), .SCLK (SCLK), .CSB (CSB), .SDI (SDI),
    .SDO (SDO), .SW (SW), .RANGE (RANGE)
  );

  ctrl_monitor mon (.CLK (CLK), .CSB (CSB), .SDO (SDO), .SW (SW), .RANGE (RANGE));

  always #(clk_period_ns / 2.0) CLK = ~CLK;

  // One SPI frame of nbits bits, MSB first: SDI changes after SCLK falls, and
  // SDO is sampled as SCLK rises, the way a mode 0 master does.
  task automatic frame(input int nbits, input logic [31:0] data);
    readback = '0;
    CSB = 1'b0;
    #(SCLK_HALF_NS);
    for (int i = nbits - 1; i >= 0; i--) begin
      SDI = data[i];
      #(SCLK_HALF_NS);
      SCLK = 1'b1;
      readback = {readback[30:0], SDO};
      #(SCLK_HALF_NS);
      SCLK = 1'b0;
    end
    #(SCLK_HALF_NS);
    CSB = 1'b1;
    frame_end_ns = $realtime;
    SDI = 1'b0;
    #(CSB_HIGH_NS);
  endtask

  task automatic wait_cycles(input int n);
    repeat (n) @(posedge CLK);
    #1;
  endtask

  // The register as SDO sent it, against what it should have been
  task automatic check_readback(input int nbits, input string what);
    logic [15:0] got;
    int sent;
    sent = nbits < 16 ? nbits : 16;
    got = nbits < 16 ? readback[15:0] << (16 - nbits) : readback[nbits - 1 -: 16];
    mon.check((got >> (16 - sent)) === (expected_reg >> (16 - sent)),
          $sformatf("%s: SDO read back %h in its first %0d bits, register is %h",
                    what, got, sent, expected_reg));
  endtask

  task automatic check_connected(input logic [2:0] sel, input string what);
    mon.check(SW === (8'b1 << sel),
          $sformatf("%s: SW=%b, expected SW[%0d] alone", what, SW, sel));
  endtask

  task automatic check_range(input string what);
    mon.check(RANGE === expected_reg[3],
          $sformatf("%s: RANGE=%b, the register's bit 3 is %b", what, RANGE, expected_reg[3]));
  endtask

  task automatic check_parked(input string what);
    mon.check(SW === 8'b0,
          $sformatf("%s: SW=%b, expected every SW low", what, SW));
  endtask

  // A valid write of a new SEL: one break (none from the parked state), one
  // make, the gap checked by the monitor
  task automatic write_sel(input logic [15:0] data, input bit from_parked);
    int breaks0, makes0;
    breaks0 = mon.breaks;
    makes0 = mon.makes;
    frame(16, data);
    check_readback(16, $sformatf("frame writing %h", data));
    expected_reg = data;
    wait_cycles(SETTLE_CYCLES);
    check_connected(data[2:0], $sformatf("after writing SEL=%0d", data[2:0]));
    check_range($sformatf("after writing %h", data));
    mon.check(mon.breaks - breaks0 == (from_parked ? 0 : 1),
          $sformatf("SEL=%0d: %0d breaks, expected %0d", data[2:0], mon.breaks - breaks0,
                    from_parked ? 0 : 1));
    mon.check(mon.makes - makes0 == 1,
          $sformatf("SEL=%0d: %0d makes, expected 1", data[2:0], mon.makes - makes0));
  endtask

  // A frame that must leave SW alone; a 16-bit one writes the register
  task automatic quiet_frame(input int nbits, input logic [31:0] data, input string what);
    int changes0;
    changes0 = mon.changes;
    frame(nbits, data);
    check_readback(nbits, what);
    wait_cycles(SETTLE_CYCLES);
    mon.check(mon.changes == changes0,
          $sformatf("%s: the outputs changed %0d times, expected none", what, mon.changes - changes0));
    if (nbits == 16)
      expected_reg = data[15:0];
    check_range(what);
  endtask

  // Waits for every SW to go low, at most max_cycles CLK cycles
  task automatic wait_break(input int max_cycles);
    int n;
    n = 0;
    while (SW !== 8'b0 && n < max_cycles) begin
      @(posedge CLK);
      #1;
      n++;
    end
    mon.check(SW === 8'b0, $sformatf("no break within %0d CLK cycles after the frame: SW=%b", max_cycles, SW));
  endtask

  task automatic reset_pulse(input real low_ns);
    RSTB = 1'b0;
    #1;
    check_parked("1 ns after RSTB fell");
    mon.check(RANGE === 1'b0, $sformatf("1 ns after RSTB fell: RANGE=%b, expected 0", RANGE));
    mon.check((^{SDO, SW}) !== 1'bx, "an output is X or Z in reset");
    #(low_ns - 1);
    RSTB = 1'b1;
    expected_reg = '0;
  endtask

  task automatic summary();
    $display("checks = %0d", mon.checks);
    $display("failures = %0d", mon.failures);
  endtask

  // A bench that hangs is a failure of the design, counted as one
  initial begin : watchdog
    #2ms;
    mon.check(0, "the bench did not finish in 2 ms");
    summary();
    $finish;
  end

  initial begin : scenario
    logic [15:0] data;
    int makes0, breaks0;
    realtime gap_start_ns;
    real lead_ns;

    // Reset: outputs defined and parked in reset and after it
    $display("scenario: reset");
    #5;
    RSTB = 1'b0;
    #1;
    mon.arm();
    check_parked("in reset");
    mon.check((^{SDO, SW, RANGE}) !== 1'bx, "an output is X or Z in reset");
    #(200 - 6 + 3.3);
    RSTB = 1'b1;
    wait_cycles(SETTLE_CYCLES);
    check_parked("20 CLK cycles after reset, before any frame");

    // Readback of the reset register by a frame of 17 bits, which writes nothing
    quiet_frame(17, 32'h1_5555, "17-bit frame after reset");

    // Every SEL, each with other reserved bits, read back by the next frame
    $display("scenario: every SEL");
    foreach (order[i]) begin
      data = {13'h0A5B ^ 13'(i * 13'h0321), order[i]};
      write_sel(data, i == 0);
    end

    // Frames of 15 and 17 bits with another SEL change nothing
    $display("scenario: frames of 15, 17 and 0 bits");
    quiet_frame(15, 32'h0000_2AD2 & 32'h7FFF, "15-bit frame with SEL=2");
    quiet_frame(17, 32'h0001_C9A6, "17-bit frame with SEL=6");
    // A frame with no SCLK edge
    quiet_frame(0, 32'h0, "frame with no SCLK edge");

    // The same SEL again, other reserved bits: the register changes, the outputs don't
    $display("scenario: rewrite of the same SEL");
    data = {13'h1FFF, expected_reg[2:0]};
    quiet_frame(16, data, "rewrite of the same SEL");
    expected_reg = data;
    quiet_frame(17, 32'h0, "17-bit readback after the rewrite");

    // RANGE alone, both ways, with the electrode left connected
    $display("scenario: range change");
    data = expected_reg & ~16'h0008;
    quiet_frame(16, data, "write of RANGE=0 with the same SEL");
    data = expected_reg | 16'h0008;
    quiet_frame(16, data, "write of RANGE=1 with the same SEL");

    // Reset in the middle of a gap: parked at once and after, register cleared
    $display("scenario: reset in a gap");
    frame(16, 16'h0004);
    check_readback(16, "frame writing SEL=4 before the reset");
    expected_reg = 16'h0004;
    wait_break(SETTLE_CYCLES);
    wait_cycles(1);
    check_parked("in the gap before the reset");
    reset_pulse(100.0);
    wait_cycles(SETTLE_CYCLES);
    check_parked("after a reset in the gap (the gap must not finish)");
    quiet_frame(17, 32'h0, "17-bit readback after the reset in the gap");

    // Connect SEL=1, then a frame that lands in the gap of the next one. With
    // CLK at 2 MHz, frame B (SEL=6) ends a quarter cycle after a CLK edge; its
    // break comes 2.75 cycles later, and frame C (SEL=3), sent at once, ends
    // 3.6 cycles after B, while B's gap of 4 cycles runs.
    $display("scenario: frame during a gap");
    write_sel(16'h0001, 1);
    clk_period_ns = CLK_SLOW_NS;
    wait_cycles(4);
    // start B so that its CSB rises a quarter cycle after a CLK edge
    lead_ns = CLK_SLOW_NS / 4.0 - FRAME_LOW_NS;
    while (lead_ns < 0)
      lead_ns += CLK_SLOW_NS;
    @(posedge CLK);
    #(lead_ns);
    makes0 = mon.makes;
    breaks0 = mon.breaks;
    mon.made_mask = '0;
    frame(16, 16'h0006);
    check_readback(16, "frame B (SEL=6)");
    expected_reg = 16'h0006;
    frame(16, 16'h0003);
    check_readback(16, "frame C (SEL=3), sent during B's gap");
    expected_reg = 16'h0003;
    gap_start_ns = frame_end_ns;
    mon.check(mon.breaks - breaks0 == 1 && mon.last_break_ns < frame_end_ns,
          "B's break had not come when frame C ended: the scenario missed the gap");
    wait_cycles(SETTLE_CYCLES);
    check_connected(3'd3, "after frame C during B's gap");
    mon.check(mon.made_mask == 8'b0000_1000,
          $sformatf("SW that rose after frames B and C: %b, expected SW[3] alone (B's gap restarted)",
                    mon.made_mask));
    mon.check(mon.makes - makes0 == 1,
          $sformatf("%0d makes after frames B and C, expected 1", mon.makes - makes0));
    mon.check(mon.last_make_ns - gap_start_ns >= 2 * CLK_SLOW_NS,
          $sformatf("SW[3] rose %0.1f ns after frame C ended, less than two CLK cycles",
                    mon.last_make_ns - gap_start_ns));
    clk_period_ns = CLK_FAST_NS;
    wait_cycles(4);

    // Reset while connected: parked at once
    $display("scenario: reset while connected");
    reset_pulse(100.0);
    wait_cycles(SETTLE_CYCLES);
    check_parked("after a reset while connected");
    write_sel(16'h0002, 1);

    summary();
    $finish;
  end
endmodule
