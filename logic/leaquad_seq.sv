`timescale 1ns/1ps

// Break-before-make sequencer of leaquad_ctrl, in the CLK domain. The SPI
// write toggle passes a two-flop synchroniser, and SEL is taken when its flip
// comes out. A SEL other than the connected electrode's (or any SEL after
// reset or during a gap) opens every switch at once, and GAP_CYCLES CLK
// cycles later SW[SEL] closes. RANGE is taken at the same write and needs no
// gap, since both gain ranges keep the boost loop closed.
module leaquad_seq #(
  // CLK cycles with every SW low: at least 2, and more than the
  // synchroniser's 3, so that a write three cycles after the last one (the
  // closest allowed) still lands in the gap and restarts it
  parameter int GAP_CYCLES = 4
) (
  input  logic       CLK,
  input  logic       RSTB,    // asynchronous reset, active low
  input  logic       wtog,    // write toggle from the SPI domain
  input  logic [2:0] sel,     // SEL of the register, stable when wtog flips
  input  logic       range_bit, // RANGE of the register, stable when wtog flips
  output logic [7:0] SW,
  output logic       RANGE
);
  // Reset: asserted at once, released two CLK edges after RSTB rises
  logic [1:0] reset_sync;
  logic       rstn;

  always_ff @(posedge CLK or negedge RSTB) begin
    if (!RSTB)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};
  end
  assign rstn = reset_sync[1];

  // Write toggle: two synchroniser flops, then the last value seen. The write
  // acts at the third CLK edge after CSB rose, when SEL has been stable for
  // two cycles; the next write must come no sooner than three CLK cycles
  // later (at 32 MHz a frame at 10 MHz lasts 51 cycles).
  logic [2:0] wtog_sync;
  logic       write;

  always_ff @(posedge CLK or negedge rstn) begin
    if (!rstn)
      wtog_sync <= '0;
    else
      wtog_sync <= {wtog_sync[1:0], wtog};
  end
  assign write = wtog_sync[2] ^ wtog_sync[1];

  always_ff @(posedge CLK or negedge rstn) begin
    if (!rstn)
      RANGE <= 1'b0;
    else if (write)
      RANGE <= range_bit;
  end

  // connected: SW[target] is high; in_gap: no SW is high and target waits
  logic       connected;
  logic       in_gap;
  logic [2:0] target;
  logic [2:0] gap_count;

  always_ff @(posedge CLK or negedge rstn) begin
    if (!rstn) begin
      SW        <= '0;
      connected <= 1'b0;
      in_gap    <= 1'b0;
      target    <= '0;
      gap_count <= '0;
    end else if (write && !(connected && sel == target)) begin
      // break: every switch open
      SW        <= '0;
      connected <= 1'b0;
      in_gap    <= 1'b1;
      target    <= sel;
      gap_count <= '0;
    end else if (in_gap) begin
      if (gap_count == 3'(GAP_CYCLES - 1)) begin
        // make: the new electrode closes
        SW        <= 8'b1 << target;
        connected <= 1'b1;
        in_gap    <= 1'b0;
      end else begin
        gap_count <= gap_count + 3'd1;
      end
    end
  end
endmodule
