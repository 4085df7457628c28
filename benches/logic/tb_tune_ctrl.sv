`timescale 1ns / 1ps

// tune_ctrl's self-checking testbench around a behavioural master
module tb_tune_ctrl;

  localparam logic [5:0] R0 = 6'd24;
  localparam real PERIOD_NS = 52.08;

  localparam int RESET_TEST     = 0;
  localparam int ONE_SHOT       = 1;
  localparam int TRACKING       = 2;
  localparam int DRIFT          = 3;
  localparam int VOTE           = 4;
  localparam int RSTN_MID_PASS  = 5;
  localparam int DUTY_40_60     = 6;
  localparam int DUTY_60_40     = 7;
  localparam int OVERRIDE       = 8;
  localparam int TRACK_RESTART  = 9;
  localparam int MASTER         = 10;
  localparam int CASES          = 11;

  // Drift bound: at one LSB per DRIFT_PASSES passes or slower, the held code stays within
  // DRIFT_BOUND of the target at every pass end.
  localparam int DRIFT_PASSES = 4;
  localparam int DRIFT_BOUND  = 1;

  logic       clk = 1'b0;
  logic       rstn, track, ovr, cmp;
  logic [5:0] code_in;
  logic [5:0] code, trial;
  logic       pre_n, done, reset_m, pha, phb, strobe, en_m, pren_m;
  int         target;

  tune_ctrl #(.R0(R0)) dut (
    .clk, .rstn, .track, .ovr, .cmp, .code_in,
    .code, .trial, .pre_n, .done, .reset_m, .pha, .phb, .strobe, .en_m, .pren_m);

  master_model master (
    .clk, .trial, .reset_m, .pha, .phb, .strobe, .en_m, .target, .cmp);

  // clock with its own high and low times
  real high_ns = PERIOD_NS / 2;
  real low_ns  = PERIOD_NS / 2;
  bit  clk_on  = 1'b0;

  always begin
    if (clk_on) begin
      clk = 1'b1;
      #(high_ns);
      clk = 1'b0;
      #(low_ns);
    end else begin
      #1;
    end
  end

  int edges = 0;
  always @(posedge clk) edges++;

  int code_writes = 0;
  always @(code) code_writes++;

  int en_m_rises = 0;
  always @(posedge en_m) en_m_rises++;

  // bookkeeping
  int checks [CASES];
  int misses [CASES];
  int reset_unknown = 0;

  function automatic string case_name(input int id);
    case (id)
      RESET_TEST:    return "reset test";
      ONE_SHOT:      return "one-shot, targets 0 to 63";
      TRACKING:      return "tracking, targets 0 to 63";
      DRIFT:         return "drifting target";
      VOTE:          return "four passes in a row";
      RSTN_MID_PASS: return "RSTN falling mid-pass";
      DUTY_40_60:    return "CLK 40/60, targets 0 to 63";
      DUTY_60_40:    return "CLK 60/40, targets 0 to 63";
      OVERRIDE:      return "OVR with CODE_IN";
      TRACK_RESTART: return "TRACK raised after a power-down";
      MASTER:        return "master: trial steady through A and B, phase order";
      default:       return "unknown case";
    endcase
  endfunction

  task automatic check(input int id, input bit ok, input string what);
    checks[id]++;
    if (!ok) begin
      misses[id]++;
      $display("logic miss: %s at %0t ps: %s", case_name(id), $time, what);
    end
  endtask

  function automatic logic [3:0] lines();
    return {reset_m, pha, phb, strobe};
  endfunction

  function automatic string outputs();
    return $sformatf("code %0d trial %0d pre_n %b done %b lines %b en_m %b pren_m %b",
                     code, trial, pre_n, done, lines(), en_m, pren_m);
  endfunction

  // every output bit that is X or Z
  task automatic count_unknown(input string where);
    logic [20:0] bits;
    int found;
    bits  = {code, trial, pre_n, done, reset_m, pha, phb, strobe, en_m, pren_m};
    found = 0;
    for (int i = 0; i < 21; i++)
      if (bits[i] !== 1'b0 && bits[i] !== 1'b1) found++;
    if (found != 0)
      $display("logic miss: reset test at %0t ps, %s: %0d unknown output bits (%b)",
               $time, where, found, bits);
    reset_unknown += found;
  endtask

  task automatic expect_reset_values(input int id, input string where);
    check(id, code === R0 && trial === R0 && pre_n === 1'b0 && done === 1'b0 &&
              lines() === 4'b0000 && en_m === 1'b0 && pren_m === 1'b0,
          $sformatf("%s: %s, expected the reset values", where, outputs()));
  endtask

  // Edges are counted from a request that the bench makes in the middle of CLK's low half, so
  // edge 1 is the first rising edge after it. at_edge returns 1 ns after edge n.
  task automatic at_edge(input int n);
    wait (edges >= n);
    #1;
  endtask

  // middle of the next low half of CLK
  task automatic mid_period();
    @(negedge clk);
    #(low_ns / 2);
  endtask

  task automatic restart(input int new_target, input logic new_track);
    mid_period();
    rstn = 1'b0;
    target = new_target;
    track  = new_track;
    ovr    = 1'b0;
    repeat (3) @(posedge clk);
    mid_period();
    rstn  = 1'b1;
    edges = 0;
  endtask

  // start-up from a request: master on at edge 3, first RESET at the settling count (16)
  task automatic expect_settling(input int id, input string what);
    at_edge(2);
    check(id, en_m === 1'b0 && lines() === 4'b0000, $sformatf("%s, edge 2: %s", what, outputs()));
    at_edge(3);
    check(id, en_m === 1'b1, $sformatf("%s, edge 3: master not powered up", what));
    at_edge(15);
    check(id, en_m === 1'b1 && lines() === 4'b0000 && pren_m === 1'b0,
          $sformatf("%s, edge 15: %s, expected settling, the master's banks preset", what,
                    outputs()));
    at_edge(16);
    check(id, reset_m === 1'b1 && trial === 6'd32 && pren_m === 1'b1,
          $sformatf("%s, edge 16: %s, expected the first RESET with trial 32, preset released",
                    what, outputs()));
  endtask

  task automatic one_shot(input int id, input int t);
    int trials0, writes0;
    restart(t, 1'b0);
    trials0 = master.trials;
    writes0 = code_writes;
    expect_settling(id, $sformatf("target %0d", t));
    at_edge(39);
    check(id, done === 1'b0 && code === R0,
          $sformatf("target %0d, edge 39: %s, expected code R0 before DONE", t, outputs()));
    at_edge(40);
    check(id, done === 1'b1 && code === t[5:0],
          $sformatf("target %0d, edge 40: %s, expected DONE and the target", t, outputs()));
    check(id, en_m === 1'b0 && lines() === 4'b0000 && pren_m === 1'b0,
          $sformatf("target %0d, edge 40: %s, expected the master off and preset", t, outputs()));
    check(id, master.trials - trials0 == 6,
          $sformatf("target %0d: %0d trials in the pass", t, master.trials - trials0));
    at_edge(88);
    check(id, done === 1'b1 && code === t[5:0] && en_m === 1'b0 && lines() === 4'b0000 &&
              master.trials - trials0 == 6,
          $sformatf("target %0d, edge 88: %s, expected idle", t, outputs()));
    check(id, code_writes - writes0 == (t[5:0] != R0 ? 1 : 0),
          $sformatf("target %0d: code written %0d times", t, code_writes - writes0));
  endtask

  task automatic tracking(input int id, input int t);
    int trials0, writes0;
    restart(t, 1'b1);
    trials0 = master.trials;
    writes0 = code_writes;
    expect_settling(id, $sformatf("target %0d", t));
    at_edge(39);
    check(id, done === 1'b0 && code === R0,
          $sformatf("target %0d, edge 39: %s, expected code R0 before DONE", t, outputs()));
    at_edge(40);
    check(id, done === 1'b1 && code === t[5:0] && en_m === 1'b1 && reset_m === 1'b1 &&
              trial === 6'd32,
          $sformatf("target %0d, edge 40: %s, expected DONE and the next pass", t, outputs()));
    for (int pass = 1; pass <= 5; pass++) begin
      at_edge(40 + 24 * pass);
      check(id, done === 1'b1 && code === t[5:0] && en_m === 1'b1 && pren_m === 1'b1 &&
                master.trials - trials0 == 6 * (pass + 1),
            $sformatf("target %0d, pass end %0d: %s, %0d trials", t, pass, outputs(),
                      master.trials - trials0));
    end
    check(id, code_writes - writes0 == (t[5:0] != R0 ? 1 : 0),
          $sformatf("target %0d: code written %0d times", t, code_writes - writes0));
  endtask

  // Target steps one LSB every DRIFT_PASSES passes, from 20 up to 44 and back, at the given
  // edge of the pass (0 is the pass boundary, 13 is inside the third trial).
  task automatic drift(input int id, input int step_edge, output int worst);
    int previous, direction, passes, lag;
    restart(20, 1'b1);
    at_edge(40);
    check(id, code === 6'd20, $sformatf("drift start: %s", outputs()));
    previous  = 20;
    direction = 1;
    worst     = 0;
    passes    = 2 * 24 * DRIFT_PASSES + 8;
    for (int pass = 1; pass <= passes; pass++) begin
      if (pass % DRIFT_PASSES == 1 && pass <= 2 * 24 * DRIFT_PASSES) begin
        at_edge(40 + 24 * (pass - 1) + step_edge);
        #5;
        if (target == 44) direction = -1;
        target += direction;
      end
      at_edge(40 + 24 * pass);
      lag = int'(code) - target;
      if (lag < 0) lag = -lag;
      if (lag > worst) worst = lag;
      check(id, lag <= DRIFT_BOUND,
            $sformatf("pass %0d: code %0d, target %0d", pass, code, target));
      check(id, int'(code) - previous <= 1 && previous - int'(code) <= 1,
            $sformatf("pass %0d: code stepped from %0d to %0d", pass, previous, code));
      previous = code;
    end
    check(id, code === 6'd20 && target == 20, $sformatf("drift end: %s", outputs()));
  endtask

  task automatic vote(input int id);
    int t0;
    restart(30, 1'b1);
    at_edge(40);
    check(id, code === 6'd30, $sformatf("start: %s", outputs()));
    t0 = 40;

    // three passes high, two back, then alternating and ending high: no move
    target = 33;
    for (int pass = 1; pass <= 3; pass++) begin
      at_edge(t0 + 24 * pass);
      check(id, code === 6'd30, $sformatf("outlier pass %0d: code %0d", pass, code));
    end
    target = 30;
    for (int pass = 4; pass <= 5; pass++) begin
      at_edge(t0 + 24 * pass);
      check(id, code === 6'd30, $sformatf("back at 30, pass %0d: code %0d", pass, code));
    end
    for (int pass = 6; pass <= 13; pass++) begin
      target = (pass % 2 == 0) ? 25 : 36;
      at_edge(t0 + 24 * pass);
      check(id, code === 6'd30, $sformatf("alternating, pass %0d: code %0d", pass, code));
    end

    // held low: one LSB on every fourth pass, then steady
    target = 27;
    for (int pass = 14; pass <= 29; pass++) begin
      at_edge(t0 + 24 * pass);
      check(id, int'(code) == 30 - ((pass - 13) / 4 > 3 ? 3 : (pass - 13) / 4),
            $sformatf("held at 27, pass %0d: code %0d", pass, code));
    end
  endtask

  task automatic rstn_mid_pass(input int id, input logic with_track, input int fall_edge);
    restart(45, with_track);
    at_edge(fall_edge);
    #10;
    rstn = 1'b0;
    #1;
    expect_reset_values(id, $sformatf("1 ns after RSTN fell at edge %0d (TRACK %b)",
                                      fall_edge, with_track));
    repeat (4) @(posedge clk);
    #1;
    expect_reset_values(id, "four edges into reset");
    target = 17;
    mid_period();
    rstn  = 1'b1;
    edges = 0;
    expect_settling(id, "after the second release");
    at_edge(39);
    check(id, done === 1'b0 && code === R0, $sformatf("edge 39: %s", outputs()));
    at_edge(40);
    check(id, done === 1'b1 && code === 6'd17, $sformatf("edge 40: %s", outputs()));
  endtask

  task automatic override(input int id);
    int trials0, rises0;

    // OVR after a one-shot DONE, CODE_IN changed, OVR released
    restart(30, 1'b0);
    at_edge(40);
    code_in = 6'd50;
    mid_period();
    ovr   = 1'b1;
    edges = 0;
    at_edge(2);
    check(id, code === 6'd30 && done === 1'b1, $sformatf("OVR edge 2: %s", outputs()));
    at_edge(3);
    check(id, code === 6'd50 && done === 1'b0 && en_m === 1'b0,
          $sformatf("OVR edge 3: %s, expected CODE_IN 50", outputs()));
    mid_period();
    code_in = 6'd7;
    edges   = 0;
    at_edge(1);
    check(id, code === 6'd50, $sformatf("CODE_IN 7, edge 1: %s", outputs()));
    at_edge(2);
    check(id, code === 6'd7, $sformatf("CODE_IN 7, edge 2: %s", outputs()));
    trials0 = master.trials;
    rises0  = en_m_rises;
    at_edge(100);
    check(id, code === 6'd7 && done === 1'b0 && en_m === 1'b0 && lines() === 4'b0000 &&
              master.trials == trials0 && en_m_rises == rises0,
          $sformatf("OVR held 100 periods: %s", outputs()));
    mid_period();
    ovr   = 1'b0;
    edges = 0;
    expect_settling(id, "OVR released");
    at_edge(39);
    check(id, code === 6'd7 && done === 1'b0, $sformatf("OVR released, edge 39: %s", outputs()));
    at_edge(40);
    check(id, code === 6'd30 && done === 1'b1 && en_m === 1'b0,
          $sformatf("OVR released, edge 40: %s, expected DONE with 30", outputs()));

    // OVR raised during A while tracking, released with TRACK still high
    restart(12, 1'b1);
    code_in = 6'd58;
    at_edge(45);
    #10;
    ovr   = 1'b1;
    edges = 0;
    at_edge(3);
    check(id, code === 6'd58 && done === 1'b0 && en_m === 1'b0 && lines() === 4'b0000,
          $sformatf("OVR mid-trial, edge 3: %s", outputs()));
    at_edge(20);
    mid_period();
    ovr   = 1'b0;
    edges = 0;
    expect_settling(id, "OVR released, tracking");
    at_edge(40);
    check(id, code === 6'd12 && done === 1'b1 && en_m === 1'b1,
          $sformatf("OVR released, tracking, edge 40: %s", outputs()));
    at_edge(64);
    check(id, code === 6'd12 && done === 1'b1 && en_m === 1'b1,
          $sformatf("OVR released, tracking, edge 64: %s", outputs()));

    // OVR high through reset and its release: the master never powers up
    mid_period();
    rstn    = 1'b0;
    ovr     = 1'b1;
    code_in = 6'd40;
    repeat (3) @(posedge clk);
    mid_period();
    rises0  = en_m_rises;
    trials0 = master.trials;
    rstn  = 1'b1;
    edges = 0;
    at_edge(2);
    check(id, code === R0 && en_m === 1'b0, $sformatf("OVR through reset, edge 2: %s", outputs()));
    at_edge(3);
    check(id, code === 6'd40 && en_m === 1'b0 && done === 1'b0,
          $sformatf("OVR through reset, edge 3: %s", outputs()));
    at_edge(60);
    check(id, code === 6'd40 && done === 1'b0 && en_m_rises == rises0 &&
              master.trials == trials0,
          $sformatf("OVR through reset, edge 60: %s, %0d EN_M rises", outputs(),
                    en_m_rises - rises0));
    ovr = 1'b0;
  endtask

  task automatic track_restart(input int id);
    int trials0;
    restart(30, 1'b0);
    at_edge(40);
    check(id, code === 6'd30 && en_m === 1'b0, $sformatf("one-shot DONE: %s", outputs()));
    at_edge(90);
    target = 33;
    mid_period();
    track = 1'b1;
    edges = 0;
    trials0 = master.trials;
    expect_settling(id, "TRACK raised");
    for (int pass = 1; pass <= 8; pass++) begin
      at_edge(16 + 24 * pass - 1);
      check(id, int'(code) == 30 + (pass - 1) / 4 && done === 1'b1,
            $sformatf("TRACK, before pass end %0d: %s", pass, outputs()));
      at_edge(16 + 24 * pass);
      check(id, int'(code) == 30 + pass / 4 && done === 1'b1 && en_m === 1'b1,
            $sformatf("TRACK, pass end %0d: %s", pass, outputs()));
    end
    check(id, master.trials - trials0 == 48,
          $sformatf("TRACK: %0d trials in eight passes", master.trials - trials0));

    // TRACK lowered inside pass 9: the master goes off at its end
    at_edge(16 + 24 * 8 + 3);
    mid_period();
    track = 1'b0;
    at_edge(16 + 24 * 9 - 1);
    check(id, en_m === 1'b1, $sformatf("TRACK lowered, before the pass end: %s", outputs()));
    at_edge(16 + 24 * 9);
    check(id, en_m === 1'b0 && code === 6'd32 && done === 1'b1 && lines() === 4'b0000,
          $sformatf("TRACK lowered, pass end: %s", outputs()));
  endtask

  // watchdog on simulated time
  initial begin
    #50ms;
    $fatal(1, "logic: watchdog, the bench did not finish in 50 ms of simulated time");
  end

  initial begin
    int worst_mid, worst_edge, total;

    // reset test: RSTN low from time 0 with CLK stopped
    rstn    = 1'b0;
    track   = 1'b0;
    ovr     = 1'b0;
    code_in = 6'd0;
    target  = 20;
    #0.001;
    count_unknown("1 ps");
    expect_reset_values(RESET_TEST, "1 ps");
    #0.999;
    count_unknown("1 ns");
    expect_reset_values(RESET_TEST, "1 ns");
    #49;
    count_unknown("50 ns");
    rstn = 1'b1;
    #1;
    count_unknown("RSTN high without CLK");
    check(RESET_TEST, pre_n === 1'b1 && code === R0 && en_m === 1'b0 && lines() === 4'b0000,
          $sformatf("RSTN high without CLK: %s", outputs()));
    #20;
    rstn = 1'b0;
    #1;
    count_unknown("RSTN low again");
    expect_reset_values(RESET_TEST, "RSTN low again");

    // CLK starts while RSTN is low
    #28;
    clk_on = 1'b1;
    for (int n = 1; n <= 5; n++) begin
      @(posedge clk);
      #1;
      count_unknown($sformatf("reset, edge %0d", n));
      expect_reset_values(RESET_TEST, $sformatf("reset, edge %0d", n));
    end
    mid_period();
    count_unknown("before release");
    rstn  = 1'b1;
    edges = 0;
    #1;
    count_unknown("1 ns after release");
    check(RESET_TEST, pre_n === 1'b1 && code === R0 && en_m === 1'b0,
          $sformatf("1 ns after release: %s", outputs()));
    for (int n = 1; n <= 41; n++) begin
      at_edge(n);
      count_unknown($sformatf("edge %0d after release", n));
    end
    check(RESET_TEST, done === 1'b1 && code === 6'd20, $sformatf("edge 41: %s", outputs()));

    for (int t = 0; t < 64; t++) one_shot(ONE_SHOT, t);
    for (int t = 0; t < 64; t++) tracking(TRACKING, t);

    drift(DRIFT, 13, worst_mid);
    drift(DRIFT, 0, worst_edge);
    $display("logic: drift at one LSB per %0d passes, largest lag %0d LSB at mid-pass steps, %0d at pass-boundary steps (bound %0d)",
             DRIFT_PASSES, worst_mid, worst_edge, DRIFT_BOUND);

    vote(VOTE);
    rstn_mid_pass(RSTN_MID_PASS, 1'b0, 29);
    rstn_mid_pass(RSTN_MID_PASS, 1'b1, 49);

    high_ns = 0.4 * PERIOD_NS;
    low_ns  = 0.6 * PERIOD_NS;
    for (int t = 0; t < 64; t++) one_shot(DUTY_40_60, t);
    high_ns = 0.6 * PERIOD_NS;
    low_ns  = 0.4 * PERIOD_NS;
    for (int t = 0; t < 64; t++) one_shot(DUTY_60_40, t);
    high_ns = PERIOD_NS / 2;
    low_ns  = PERIOD_NS / 2;

    override(OVERRIDE);
    track_restart(TRACK_RESTART);

    // the master's own checks ran through every case
    checks[MASTER] = master.trials;
    misses[MASTER] = master.misses;

    total = 0;
    for (int id = 0; id < CASES; id++) begin
      $display("logic case: %s: %0d checks, %0d missed", case_name(id), checks[id], misses[id]);
      total += misses[id];
    end
    $display("failures = %0d", total);
    $display("reset_unknown = %0d", reset_unknown);
    $finish;
  end

endmodule
