`timescale 1ns/1ps

// SPI slave of leaquad_ctrl: mode 0, 16-bit frames, MSB first. While CSB is
// low, SDI is shifted in on SCLK rising edges and the edges are counted. On
// CSB rising, a frame of exactly 16 edges writes the shifted word to the
// register and flips the write toggle for the CLK domain; any other frame
// changes nothing. SDO sends the register from CSB falling on, one bit after
// each SCLK falling edge, and is low while CSB is high.
module leaquad_spi (
  input  logic        RSTB,   // asynchronous reset, active low
  input  logic        SCLK,
  input  logic        CSB,
  input  logic        SDI,
  output logic        SDO,
  output logic [15:0] regq,   // the register; changes only on CSB rising or RSTB
  output logic        wtog    // flips with each write of the register
);
  localparam int FRAME_BITS = 16;

  // SCLK rising: shift register and edge count of the frame. The count holds
  // at FRAME_BITS + 1, so that a longer frame never looks like a 16-bit one.
  logic [15:0] shift;
  logic [4:0]  count;
  // Frame marks: frame_csb flips at the end of each frame that had an edge,
  // frame_sclk copies it at each edge, so they differ from the end of a frame
  // until the first edge of the next one, which restarts the count.
  logic        frame_sclk;
  logic        frame_csb;
  logic        new_frame;

  assign new_frame = frame_sclk ^ frame_csb;

  always_ff @(posedge SCLK or negedge RSTB) begin
    if (!RSTB) begin
      shift      <= '0;
      count      <= '0;
      frame_sclk <= 1'b0;
    end else if (!CSB) begin
      shift      <= {shift[14:0], SDI};
      frame_sclk <= frame_csb;
      if (new_frame)
        count <= 5'd1;
      else if (count != 5'(FRAME_BITS + 1))
        count <= count + 5'd1;
    end
  end

  // CSB rising: end of the frame. SCLK is low and still here (mode 0), so the
  // shift register and the count are stable.
  logic valid;
  assign valid = !new_frame && count == 5'(FRAME_BITS);

  always_ff @(posedge CSB or negedge RSTB) begin
    if (!RSTB) begin
      regq      <= '0;
      wtog      <= 1'b0;
      frame_csb <= 1'b0;
    end else begin
      if (!new_frame)
        frame_csb <= ~frame_csb;
      if (valid) begin
        regq <= shift;
        wtog <= ~wtog;
      end
    end
  end

  // SCLK falling: index of the bit on SDO. frame_fall copies frame_csb at
  // each falling edge like frame_sclk does at the rising ones, so the index
  // is 0 (the MSB) from the end of a frame until the first falling edge of the
  // next, and counts the falling edges after it. The register does not change
  // inside a frame, so SDO sends it as it was when CSB fell.
  logic [3:0] fall_count;
  logic       frame_fall;
  logic       first_bit;
  logic [3:0] bit_index;

  assign first_bit = frame_fall ^ frame_csb;
  assign bit_index = first_bit ? 4'd0 : fall_count;

  always_ff @(negedge SCLK or negedge RSTB) begin
    if (!RSTB) begin
      fall_count <= '0;
      frame_fall <= 1'b0;
    end else if (!CSB) begin
      frame_fall <= frame_csb;
      if (first_bit)
        fall_count <= 4'd1;
      else if (fall_count != 4'd15)
        fall_count <= fall_count + 4'd1;
    end
  end

  assign SDO = !CSB && regq[4'd15 - bit_index];
endmodule
