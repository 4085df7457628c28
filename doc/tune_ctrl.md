## Tuning controller

tune_ctrl (rtl/tune_ctrl.sv) runs the master-slave loop. It powers the master up, finds the
master's lock code by a successive approximation over six bits, and writes that code into the
filter's banks once, at DONE. With TRACK high it keeps measuring and moves the filter's code by
one LSB at a time. Everything is timed by rising edges of the receiver's 19.2 MHz reference, so
any duty cycle from 40 to 60 % works. The logic is 48 flip-flops, every output is registered
except PRE_N, and the reset code R0 = 24 is a parameter.

| port | direction | width | use |
|---|---|---|---|
| clk | in | 1 | 19.2 MHz reference (52.08 ns), duty 40-60 % |
| rstn | in | 1 | asynchronous reset, active low, released through a two-flop synchroniser |
| track | in | 1 | 1: passes repeat, 0: one pass and then the master is powered down |
| ovr | in | 1 | 1: the code follows code_in and the loop stays idle |
| cmp | in | 1 | comparator's SR latch, 1 when V_d > Vs (the trial code is at most the lock code) |
| code_in | in | 6 | override code |
| code | out | 6 | the filter's code (TRIM), also the CODE readback |
| trial | out | 6 | the master's code |
| pre_n | out | 1 | rstn itself: low turns every unit and the range switch on while RSTN is low |
| done | out | 1 | code holds the loop's result |
| reset_m | out | 1 | master's RESET phase |
| pha | out | 1 | phase A (+dV in, chopper straight) |
| phb | out | 1 | phase B (-dV in, chopper crossed) |
| strobe | out | 1 | comparator strobe, high through DECIDE |
| en_m | out | 1 | high powers up the master, the reference followers and the comparator |
| pren_m | out | 1 | the master's own banks' preset, active low: low until the first RESET after the master powers up, so the banks' bottom plates are released at VSS with the node at its working level |

The ports are declared in this order, which is the order in which ngspice's d_cosim maps its
port lists onto them (vectors MSB first). A smoke test of tune_logic in d_cosim (Icarus,
ngspice-45, CMP held low, outside CI, RSTN rising 0.32 period before a CLK edge) read PREN, EN_M
and the code lines at 0 V at the operating point, and PREN and EN_M stayed there until RSTN
rose. The code lines took R0 on the first CLK edge in reset, PREN followed RSTN within 1.5 ns,
EN_M rose on the third edge after RSTN (2.34 periods) and fell with DONE on the fortieth (39.4
periods), with code 0, as the table below predicts.

### Sequence

While RSTN is low, code and trial hold R0 and every other output is low (PRE_N, EN_M, DONE and
the phase lines), whether CLK runs or not. PRE_N rises with RSTN's rising edge, so the filter
runs at R0 at once, even without CLK.

Every output but code and trial is low in reset, and code and trial do not matter then, because
the preset holds every unit on and the master is off. We need this because ngspice's d_cosim
reads all the logic's outputs as 0 at the operating point, before the RTL has driven them, and
a transient starts from there. With a power-down that reset to 1 and a preset of NOT RSTN, the
operating point had the tuning blocks powered up and settled and the filter's units floating,
a state the product never has (review case TM-2). The edges below are counted from RSTN rising: edge 1 is the first
rising CLK edge after it.

| edge | what happens |
|---|---|
| 1, 2 | reset synchroniser, the filter runs at R0 |
| 3 | EN_M rises, the master settles |
| 16 + 4k | RESET of trial k (k = 0 to 5): the trial code is applied, RESET_M rises |
| 17 + 4k | A: PHA |
| 18 + 4k | B: PHB |
| 19 + 4k | DECIDE: STROBE rises, the comparator resolves |
| 20 + 4k | CMP is registered (1 keeps the trial bit) and the next trial's RESET starts |
| 40 | DONE rises and code takes the result (2.08 us after RSTN), then EN_M falls if TRACK is low, or the next pass starts |
| 40 + 24n | end of tracking pass n |

The settling count, 16 periods, is counted from the request, so the synchroniser's two edges are part
of them and the master is powered for 13 periods before its first RESET. The trial code changes
only on the edge that starts RESET, so it is steady through A, B and DECIDE (review case TR-2).
Trial k tries bit 5 - k. The first trial code is 32, and for a lock code of 42 the trials are
32, 48, 40, 44, 42, 43 and the result is 42.

### Tracking, power-down and override

With TRACK high, passes of 24 periods follow one another, and the filter's code moves by one LSB
towards the passes' result only when four passes in a row differ from it in the same direction.
A pass that agrees with the code, or one that differs the other way, starts the count again. If
the lock code moves from 30 to 33, the code reads 31 after the fourth pass, 32 after the eighth
and 33 after the twelfth. The code therefore slews at most one LSB per four passes (96 periods,
5.0 us): a target that drifts no faster than that is followed within one LSB at every pass end,
and the bench checks that bound.

When TRACK falls, the pass in progress finishes and the master powers down at its end (at the
end of the next pass if TRACK fell less than two periods before a pass end). Raising
TRACK after a power-down starts again with the settling count (EN_M rises on edge 3 after
TRACK rises, the first RESET is on edge 16), and those passes vote as above. DONE stays high.

OVR high stops the loop within three edges. The master is powered down, the phase lines go low,
DONE falls, and code follows code_in two edges behind it. CODE_IN is sampled every period, so a
change of several bits can show for one period as a mix of old and new bits. When OVR falls, the
controller starts over as after reset, from the override code: EN_M rises on edge 3, the first
RESET is on edge 16, and DONE rises with the new code on edge 40, whatever TRACK is. Note that
OVR does not lower PRE_N, so units that were open through the override can have floating bottom
plates when that code is written (the common-mode step of case TR-4). A pulse on RSTN gives the
precharge and then the same sequence.

### Bench logic

`signoff sim signoff/vireo_ladder.toml logic --corner tt` (or `make logic`) compiles the RTL and
the testbench under benches/logic/ with Icarus (`iverilog -g2012 -Wall`) into build/logic and
runs them in vvp. The master is a behavioural model: its comparator answers
cmp = (trial <= target) for the code held through A and B, gives X until 10 ns after STROBE rises
and again from 1 ns after STROBE falls, and counts every trial code that moves while PHA, PHB or
STROBE is high, every phase line out of order and every phase line with EN_M low. The bench
makes its requests in the middle of CLK's low half, away from every rising edge.

| case | checked |
|---|---|
| reset test | every output bit, X or Z counted, at 1 ps, 1 ns and 50 ns with CLK stopped, with RSTN raised and lowered without CLK, on five edges in reset, before and 1 ns after the release and on each of the 41 edges after it, with the reset values and PRE_N |
| one-shot | targets 0 to 63: EN_M rises on edge 3, first RESET on edge 16, code R0 up to edge 39, DONE and code = target on edge 40, six trials, master off and code written once |
| tracking | targets 0 to 63: as one-shot up to edge 40, then five more passes with the code held, 6 trials a pass |
| drifting target | 20 to 44 and back at one LSB per four passes, stepped inside the third trial and at the pass boundary: code within one LSB at every pass end, never a step of more than one |
| four passes in a row | outliers for three passes, alternating results and a held offset: the code moves exactly on each fourth agreeing pass |
| RSTN falling mid-pass | in one-shot and in tracking, inside phase A: reset values 1 ns later, then a full sequence to a new target |
| CLK 40/60, 60/40 | one-shot, targets 0 to 63 |
| OVR with CODE_IN | after DONE, mid-trial while tracking, and through reset: code, DONE, EN_M, no trial while OVR is high, DONE and code on edge 40 after OVR falls |
| TRACK raised after a power-down | settling again, one LSB per four passes, TRACK lowered: master off at the pass end |
| master | the model's checks over every trial of every case |

The bench prints `failures` (row logic_bench) and `reset_unknown` (row logic_reset), and a line
for each case. The run of 2026-12-25 on the sources of this section's commit gave
failures = 0 and reset_unknown = 0 (3594 checks in the cases and 6169 trials checked by the
model, less than a second). The script fails when iverilog or vvp is missing, the compile fails,
vvp stops (a watchdog ends the run after 50 ms of simulated time) or a figure's line is missing.

Before the reset levels changed (review case TM-2), the same testbench was also run once by
hand, outside CI, on the flow's synthesised netlist (1_2_yosys.v) and on its routed netlist
(6_final.v), with the kit's cell models in Icarus (FUNCTIONAL, unit delays of 0.1 ns). Every
case held on both, except the reset test's first check at 1 ps, which falls inside the cells'
own delays: 18 output bits are still X there, and every later check found none.

The planted fault tests/faults/sar_polarity.patch keeps a trial bit when CMP is low. Applied to a
scratch copy outside the repository, the logic bench gave failures = 1233 (with that polarity no target
from 0 to 63 ends on its own code) and reset_unknown = 0, so row logic_bench fails.

### Flow

`signoff sim signoff/vireo_ladder.toml flow --corner tt` (or `make flow`) runs flow/run.sh. It
takes the RTL through the kit's stock OpenROAD flow on sky130hd (flow/config.mk, with
NUM_CORES = 2 and WORK_HOME = build/flow), repairing at the slow (ss, 100 C, 1.60 V) and fast
(ff, -40 C, 1.95 V) Liberty corners with a 0.1 ns hold margin. The constraints (flow/constraint.sdc)
put CLK at 52.08 ns with a 5 % derate (early 0.95, late 1.05, cells and nets), an input delay of
20 % of the period on every input, so that recovery and removal on RSTN are timed, 40 % on CMP for
the comparator's resolution, and an output delay of 20 %. After the clock tree, flow/post_cts.tcl
sources the constraints again and repairs timing. flow/slack.tcl then reads the routed design
and its SPEF at both corners.

| figure | value |
|---|---|
| route_violations | 0 |
| setup_slack_slow_ns | 24.132 |
| hold_slack_slow_ns | 0.224 |
| setup_slack_fast_ns | 29.252 |
| hold_slack_fast_ns | 0.115 |

These come from the flow in the CI run of commit a9c0919 (rows flow_setup_slow to flow_hold_fast),
and `make flow` on the same sources gave the same figures; an earlier run, before PREN_M, gave
23.603, 0.528, 29.070 and 0.166 ns. In that `make flow` run's final report (6_finish.rpt) the worst
setup path runs from CMP through the code's comparison and increment into code[5], and the worst
hold at fast is the removal check of the synchronised reset on trial[1]. The routed block is 3087
um2 at 45 % utilization.
