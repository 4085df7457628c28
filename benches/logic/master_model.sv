`timescale 1ns / 1ps

// Behavioural master and comparator for tune_ctrl's testbench
module master_model #(
  parameter real RESOLVE_NS = 10.0,
  parameter real HOLD_NS    = 1.0
) (
  input  logic       clk,
  input  logic [5:0] trial,
  input  logic       reset_m, pha, phb, strobe, en_m,
  input  int         target,
  output logic       cmp
);

  int         misses = 0;
  int         trials = 0;
  logic [5:0] held;
  logic       held_valid = 1'b0;
  logic [3:0] lines, last_lines = 4'b0000;

  initial cmp = 1'bx;

  task automatic flag(input string what);
    misses++;
    $display("logic miss: master at %0t ps: %s", $time, what);
  endtask

  assign lines = {reset_m, pha, phb, strobe};

  // trial steady from the start of A to the end of DECIDE
  always @(trial) begin
    #0.001;
    if (pha || phb || strobe)
      flag($sformatf("trial moved to %0d with A %b B %b STROBE %b", trial, pha, phb, strobe));
  end

  always @(posedge pha) begin
    held       = trial;
    held_valid = 1'b1;
  end

  // phase order, one period each, master powered
  always @(posedge clk) begin
    #0.001;
    if (lines != 4'b0000 && !en_m)
      flag($sformatf("phase lines %b with EN_M low", lines));
    if (!$onehot0(lines))
      flag($sformatf("phase lines %b not one-hot", lines));

    case (lines)
      4'b0000: ;
      4'b1000:
        if (last_lines != 4'b0000 && last_lines != 4'b0001)
          flag($sformatf("RESET after %b", last_lines));
      4'b0100: if (last_lines != 4'b1000) flag($sformatf("A after %b", last_lines));
      4'b0010: if (last_lines != 4'b0100) flag($sformatf("B after %b", last_lines));
      4'b0001: if (last_lines != 4'b0010) flag($sformatf("DECIDE after %b", last_lines));
      default: ;
    endcase
    last_lines = lines;
  end

  // The answer is X until RESOLVE_NS after STROBE rises and again from HOLD_NS after it falls,
  // so a controller that samples CMP on any edge but the one that ends DECIDE picks up X.
  always @(posedge strobe) begin : answer
    logic keep;
    cmp = 1'bx;
    if (!held_valid) begin
      flag("STROBE without a trial in A and B");
      disable answer;
    end
    if (trial !== held)
      flag($sformatf("trial %0d at STROBE, %0d in A", trial, held));
    keep       = (int'(held) <= target);
    held_valid = 1'b0;
    trials++;
    #(RESOLVE_NS);
    if (strobe) cmp = keep;
  end

  always @(negedge strobe) begin
    #(HOLD_NS);
    cmp = 1'bx;
  end

endmodule
