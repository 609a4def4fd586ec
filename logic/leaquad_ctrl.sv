`timescale 1ns/1ps

// Control logic of the Leaquad channel: an SPI register selects which of
// eight electrodes the analog channel reads, and a break-before-make
// sequencer drives the electrode multiplexer at 1.8 V. A new SEL opens every
// switch for GAP_CYCLES CLK cycles before SW[SEL] closes, and RANGE follows
// its register bit from the same write on. The multiplexer ties
// the boost OTA's input to EL by itself whenever no SW is high. The supplies
// VDDD and VSSD come from the flow.
//
// Register (16 bits, reset 0, read back on SDO in every frame):
//   [2:0]  SEL       electrode WE0 to WE7
//   [3]    RANGE     0 the high gain range, 1 the low range (20 dB less)
//   [15:4] reserved  stored and read back, no function yet (PD, LO_SRC,
//                    EXC_EN, AMP and an LO divider will go here)
module leaquad_ctrl (
  input  logic       CLK,    // up to 32 MHz
  input  logic       RSTB,   // asynchronous reset, active low
  input  logic       SCLK,   // SPI mode 0
  input  logic       CSB,
  input  logic       SDI,
  output logic       SDO,
  output logic [7:0] SW,     // SW[i] = 1: electrode i's force and sense switches closed
  output logic       RANGE   // 1: the low gain range
);
  logic [15:0] regq;
  logic        wtog;

  leaquad_spi u_spi (
    .RSTB (RSTB),
    .SCLK (SCLK),
    .CSB  (CSB),
    .SDI  (SDI),
    .SDO  (SDO),
    .regq (regq),
    .wtog (wtog)
  );

  leaquad_seq #(.GAP_CYCLES(4)) u_seq (
    .CLK       (CLK),
    .RSTB      (RSTB),
    .wtog      (wtog),
    .sel       (regq[2:0]),
    .range_bit (regq[3]),
    .SW        (SW),
    .RANGE     (RANGE)
  );
endmodule
