`timescale 1ns / 1ps

// Tuning controller of the master-slave loop. After RSTN rises it powers the master up, lets it
// settle for the settling count and finds the master's lock code by a successive approximation over six bits, four
// periods a trial (RESET, A, B, DECIDE), and the filter's code takes the result once, at DONE,
// 40 periods after RSTN. With TRACK high the passes repeat, and the filter's code steps by one
// LSB only after four passes in a row disagree with it the same way. OVR high hands the code to
// CODE_IN and holds DONE low and the master off, and when OVR falls the controller starts over
// as after reset from the override code, with DONE and the new code 40 periods later.
module tune_ctrl #(
  parameter logic [5:0] R0 = 6'd24
) (
  input  logic       clk, rstn, track, ovr, cmp,
  input  logic [5:0] code_in,
  output logic [5:0] code,
  output logic [5:0] trial,
  output logic       pre_n, done, reset_m, pha, phb, strobe, en_m, pren_m);

  // The settling count is the number of periods from the request (RSTN or TRACK rising, OVR
  // falling) to the first RESET. The synchroniser takes two edges and the master is powered up
  // on the third, so it runs for the settling count less 3 before its first trial. The count
  // is sized from the references' budget: the slowest node that still moves after the enable
  // must settle with tau <= 0.08 us, and eight of those (0.64 us, 0.03% of a step) fit in 13
  // periods of 52.08 ns (0.677 us). So the settling count is 16, the first RESET is on edge
  // 16 and DONE on edge 16 + 6 x 4 = 40.
  localparam int SETTLING_COUNT = 16;
  localparam logic [3:0] SETTLE_LAST = 4'(SETTLING_COUNT - 3);
  localparam logic [5:0] FIRST_PROBE = 6'b100000;

  typedef enum logic [1:0] {IDLE, SETTLE, MEASURE} mode_t;

  // Every control line is low in reset (the master's enable active high, the banks' preset
  // active low), because a simulator's operating point reads all the logic's outputs low. The
  // code lines keep R0, which the preset and the disabled master cover until RSTN rises.
  // pren_m holds the master's own bank units on until its first RESET, so their bottom plates
  // are released at VSS with the node at its working level, however the product started.

  // filter banks on at once while RSTN is low, clock or not
  assign pre_n = rstn;

  // reset synchroniser
  logic rstn_meta, rstn_sync;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) {rstn_sync, rstn_meta} <= 2'b00;
    else       {rstn_sync, rstn_meta} <= {rstn_meta, 1'b1};

  // Released with RSTN itself rather than with rstn_sync, so that TRACK, OVR and CODE_IN are
  // already valid on the first edge after the synchronised release. A recovery miss here only
  // looks like the input changing, which these flops are there to absorb.
  logic [1:0] track_sync, ovr_sync;
  logic [5:0] code_in_reg;

  always_ff @(posedge clk or negedge rstn)
    if (!rstn) begin
      track_sync  <= 2'b00;
      ovr_sync    <= 2'b00;
      code_in_reg <= R0;
    end else begin
      track_sync  <= {track_sync[0], track};
      ovr_sync    <= {ovr_sync[0], ovr};
      code_in_reg <= code_in;
    end

  // sequencer and SAR
  mode_t      mode;
  logic [3:0] settle_count;
  logic [5:0] probe;
  logic       first_pass, upward;
  logic [1:0] streak;

  logic [5:0] kept;
  logic       higher;

  assign kept   = cmp ? trial : trial & ~probe;
  assign higher = kept > code;

  always_ff @(posedge clk or negedge rstn_sync)
    if (!rstn_sync) begin
      mode         <= IDLE;
      settle_count <= '0;
      probe        <= '0;
      first_pass   <= 1'b1;
      upward       <= 1'b0;
      streak       <= '0;
      code         <= R0;
      trial        <= R0;
      done         <= 1'b0;
      en_m         <= 1'b0;
      pren_m       <= 1'b0;
      reset_m      <= 1'b0;
      pha          <= 1'b0;
      phb          <= 1'b0;
      strobe       <= 1'b0;
    end else if (ovr_sync[1]) begin
      mode       <= IDLE;
      first_pass <= 1'b1;
      streak     <= '0;
      code       <= code_in_reg;
      done       <= 1'b0;
      en_m       <= 1'b0;
      pren_m     <= 1'b0;
      reset_m    <= 1'b0;
      pha        <= 1'b0;
      phb        <= 1'b0;
      strobe     <= 1'b0;
    end else begin
      case (mode)
        IDLE:
          if (first_pass || track_sync[1]) begin
            mode         <= SETTLE;
            settle_count <= 4'd1;
            en_m         <= 1'b1;
          end

        SETTLE:
          if (settle_count == SETTLE_LAST) begin
            mode    <= MEASURE;
            trial   <= FIRST_PROBE;
            probe   <= FIRST_PROBE;
            reset_m <= 1'b1;
            pren_m  <= 1'b1;
          end else begin
            settle_count <= settle_count + 4'd1;
          end

        MEASURE: begin
          // the phase lines are one-hot and step once a period
          reset_m <= 1'b0;
          pha     <= reset_m;
          phb     <= pha;
          strobe  <= phb;

          if (strobe && !probe[0]) begin
            trial   <= kept | (probe >> 1);
            probe   <= probe >> 1;
            reset_m <= 1'b1;
          end else if (strobe) begin
            // pass end: the first pass writes the code, later ones vote
            if (first_pass) begin
              code       <= kept;
              done       <= 1'b1;
              first_pass <= 1'b0;
            end else if (kept == code) begin
              streak <= '0;
            end else if (streak != 2'd0 && higher != upward) begin
              upward <= higher;
              streak <= 2'd1;
            end else if (streak == 2'd3) begin
              code   <= higher ? code + 6'd1 : code - 6'd1;
              streak <= '0;
            end else begin
              upward <= higher;
              streak <= streak + 2'd1;
            end

            if (track_sync[1]) begin
              trial   <= FIRST_PROBE;
              probe   <= FIRST_PROBE;
              reset_m <= 1'b1;
            end else begin
              mode   <= IDLE;
              trial  <= kept;
              streak <= '0;
              en_m   <= 1'b0;
              pren_m <= 1'b0;
            end
          end
        end

        default: mode <= IDLE;
      endcase
    end

endmodule
