`timescale 1ns/1ps

// leaquad_ctrl for ngspice's d_cosim (Icarus through simulation="ivlng"): one
// input vector and one output vector. d_cosim takes a vector's bits MSB first,
// so the XSPICE instance lists its nodes in the order of the comments below:
//   a_ctrl [clk rstb sclk csb sdi] [sdo range sw7 sw6 sw5 sw4 sw3 sw2 sw1 sw0] ctrl_model
//   .model ctrl_model d_cosim simulation="ivlng" sim_args=["build/logic/ctrl_cosim.vvp"]
module leaquad_ctrl_cosim (
  input  logic [4:0] ins,   // {CLK, RSTB, SCLK, CSB, SDI}
  output logic [9:0] outs   // {SDO, RANGE, SW[7:0]}
);
  leaquad_ctrl u_ctrl (
    .CLK   (ins[4]),
    .RSTB  (ins[3]),
    .SCLK  (ins[2]),
    .CSB   (ins[1]),
    .SDI   (ins[0]),
    .SDO   (outs[9]),
    .SW    (outs[7:0]),
    .RANGE (outs[8])
  );
endmodule
