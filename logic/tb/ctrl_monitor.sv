`timescale 1ns/1ps

// Watches the outputs of leaquad_ctrl for the whole run once armed. After each
// change of SW it checks the settled state: no X or Z, at most one SW high,
// and an SW that rises only after at least two CLK cycles with every SW low.
// It samples the same rules and SDO (low while CSB is high) at each CLK
// falling edge, and counts the breaks (SW going all low) and makes (an SW
// rising) for the bench.
module ctrl_monitor (
  input logic       CLK,
  input logic       CSB,
  input logic       SDO,
  input logic [7:0] SW,
  input logic       RANGE
);
  localparam int MIN_GAP_CYCLES = 2;

  integer checks = 0;
  integer failures = 0;
  bit     armed = 0;

  integer breaks = 0;          // SW from some high to all low
  integer makes = 0;           // SW from all low to one high
  integer changes = 0;         // any settled change of SW
  integer gap_cycles = 0;      // CLK rising edges since SW went all low
  integer last_gap = -1;       // gap_cycles at the last make
  realtime last_break_ns = 0;
  realtime last_make_ns = 0;
  logic [7:0] made_mask = '0;  // every SW that went high since the bench cleared it
  logic [7:0] last_sw;

  task automatic check(input bit ok, input string what);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL at %0.3f ns: %s", $realtime, what);
    end
  endtask

  // Called by the bench while RSTB is low
  task automatic arm();
    armed = 1;
    last_sw = SW;
    gap_cycles = 0;
  endtask

  // What is wrong with the present outputs, or "" if nothing
  function automatic string state_problem();
    if ((^{SDO, SW, RANGE}) === 1'bx)
      return $sformatf("X or Z on an output: SDO=%b SW=%b RANGE=%b", SDO, SW, RANGE);
    if ($countones(SW) > 1)
      return $sformatf("more than one SW high: SW=%b", SW);
    return "";
  endfunction

  task automatic check_state(input string when);
    string problem;
    problem = state_problem();
    check(problem == "", {when, ": ", problem});
  endtask

  always @(posedge CLK)
    if (armed)
      gap_cycles++;

  always @(SW) begin
    if (armed) begin
      #0.05;  // the step's other updates land first
      if (SW !== last_sw) begin
        changes++;
        check_state("after an output change");
        if (last_sw != 0 && SW == 0) begin
          breaks++;
          gap_cycles = 0;
          last_break_ns = $realtime;
        end else if (last_sw == 0 && SW != 0) begin
          makes++;
          last_gap = gap_cycles;
          last_make_ns = $realtime;
          made_mask |= SW;
          check(gap_cycles >= MIN_GAP_CYCLES,
                $sformatf("SW=%b rose %0d CLK cycles after every SW went low, at least %0d",
                          SW, gap_cycles, MIN_GAP_CYCLES));
        end else if (last_sw != 0 && SW != 0 && SW != last_sw) begin
          made_mask |= SW;
          check(0, $sformatf("SW went from %b to %b without every SW low between (no break before make)",
                             last_sw, SW));
        end
        last_sw = SW;
      end
    end
  end

  // The same rules and SDO at each CLK falling edge. A problem that lasts
  // is one failure, reported when it starts.
  bit last_sample_ok = 1;

  always @(negedge CLK) begin
    if (armed) begin
      string problem;
      problem = state_problem();
      if (problem == "" && CSB === 1'b1 && SDO !== 1'b0)
        problem = $sformatf("SDO=%b while CSB is high", SDO);
      checks++;
      if (problem != "" && last_sample_ok) begin
        failures++;
        $display("FAIL at %0.3f ns: at a CLK falling edge: %s (reported once while it lasts)",
                 $realtime, problem);
      end
      last_sample_ok = problem == "";
    end
  end
endmodule
