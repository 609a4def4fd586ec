`timescale 1ns/1ps

// leaquad_ctrl with the reader's side of a channel change and a range change,
// for one d_cosim instance (libvvp runs one design once a process): a 16 MHz
// CLK, a reset, then SPI mode 0 frames at 4 MHz, one from 1 us selecting WE5,
// one ending at 20 us selecting WE2, and one ending at 132 us that keeps WE2
// and sets the low range. d_cosim takes the output vector MSB first:
// [sdo range sw7 ... sw0].
module reader_switch (
  output logic [9:0] outs   // {SDO, RANGE, SW[7:0]}
);
  logic clk = 1'b0;
  logic rstb = 1'b1;
  logic sclk = 1'b0;
  logic csb = 1'b1;
  logic sdi = 1'b0;

  leaquad_ctrl u_ctrl (
    .CLK   (clk),
    .RSTB  (rstb),
    .SCLK  (sclk),
    .CSB   (csb),
    .SDI   (sdi),
    .SDO   (outs[9]),
    .SW    (outs[7:0]),
    .RANGE (outs[8])
  );

  always #31.25 clk = ~clk;

  // MSB first; SDI moves half a period before each rising SCLK edge
  task automatic write_frame(input logic [15:0] word);
    csb = 1'b0;
    for (int bit_index = 15; bit_index >= 0; bit_index--) begin
      sdi = word[bit_index];
      #125 sclk = 1'b1;
      #125 sclk = 1'b0;
    end
    #125 csb = 1'b1;
    sdi = 1'b0;
  endtask

  // RSTB falls at time 0, because the asynchronous resets act on its edge
  initial begin
    rstb = 1'b0;
    #500 rstb = 1'b1;
    #500 write_frame(16'h0005);
    #(20000 - 1000 - 2 * 4125) write_frame(16'h0002);
    #(132000 - 20000 - 4125) write_frame(16'h000A);
  end
endmodule
