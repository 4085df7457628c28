Design review table
===================

The architecture plan of vireo-ladder was reviewed before any design work by reviewers who had no
part in it and had only the specification and the plan; they worked by reading and arithmetic,
and no circuit was simulated in that round. A second reading of the plan (cases R2-1 and R2-2)
came later, also without simulation. Each finding below carries its failing case, its severity,
the fix or the reason for none, and the test or run that now covers it. "Run" names a bench of
``signoff/vireo_ladder.toml`` (``signoff sim signoff/vireo_ladder.toml BENCH --corner C``) or a
block bench under ``benches/blocks/`` (also in that configuration); where nothing has run yet,
the row says so. Every run named here ran at tt, ss_cold, ss_hot and ff_cold in
``signoff run signoff/vireo_ladder.toml`` in the CI run of commit ba67187 on 2026-12-25 (figures
in README.md, Results), with the drawn core (gm_cell, cmfb_amp) extracted and the other blocks
as schematics, and each case held there, except where the row says otherwise. Figures quoted as "schematic" come from earlier runs,
before the core was drawn.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - DR-1
     - gm defined as the differential current but the banks sized as differential values
       (140 pF of MIM): fc 4.78 / 9.56 MHz at tt, both corner rows fail.
     - serious
     - gm = (i(OUTP) - i(OUTN))/vid defined once (cells/gm_cell.sp header); each side's grounded
       bank is the node equation's C: 10/15/10 pF low, 5/7.5/5 pF high.
     - block bench gm_cell (figure gm_ms, project row gm_cell_gm, 0.50 mS +-3% at tt); bench ac
       (rows corner_low, corner_high).
   * - DR-2
     - CMFB amplifier with a high-impedance output into six steered gates: second pole at
       0.6-2 MHz against a 50-90 MHz crossover, PM about 2 deg at ff_cold, high range, node V1.
     - serious
     - VCTL is a diode-connected pfet_01v8_lvt mirrored into the steered load halves; low
       amplifier gain; about 30% of each load steered.
     - bench cmfb (rows cmfb_pm_low, cmfb_pm_high, all three loops, every corner); block bench
       cmfb_node; bench tran (row startup).
   * - DR-3
     - ratio budget over-committed: switch Ron, cell excess phase and predistortion residue add
       to 2.086 (limit 2.08).
     - moderate
     - switch Ron <= 10 Ohm at ss_cold; cell excess phase within +-0.5 deg at 19.2 MHz;
       residue <= 0.05 pF per side.
     - block bench gm_cell (figure phase_err_deg, project row gm_cell_phase, every corner);
       block bench cap_bank (ron_ohm, project row switch_ron at ss_cold); block bench node_cap
       (each node's low-to-high capacitance ratio within 2.00 +-1%, project row node_cap_ratio,
       every corner); bench ac (rows ratio, ratio_mismatch).
   * - DR-4
     - G1 at ss_cold with a 0.9 V input common mode: tail Vds 0.10-0.22 V at the signal peaks,
       below the floor; tails in triode, HD3 rises.
     - moderate
     - input common mode = VCM = VREF = 0.6 VDD, brought out for the driver; tails with
       Vdsat <= 0.12 V.
     - block bench gm_cell (figure tail_margin_mv at +-150 mV differential, project row gm_cell_tail, every
       corner); bench hd3 at every corner; every deck drives its inputs at the VCM pin's level.
   * - DR-5
     - follower with its body at VSS: gain about 0.85, passband gain about -7.9 dB against the
       -9 dB floor.
     - moderate
     - follower in its own p-well over deep n-well, body tied to source.
     - bench tran (rows func_tt, func); block bench sf_buf (gain).
   * - DR-6
     - noise budget optimistic (NEF 4.8-6.6, ladder gain near fc): about 250 uVrms at ss_hot,
       high range.
     - moderate
     - target <= 250 uVrms at ss_hot; low-gm loads and tails; flicker corner below 1 MHz.
     - bench noise (rows noise_low, noise_high, every corner).
   * - DR-7
     - the model without the node parasitics and the cell's excess phase: its high-range corner
       4-7% high, no margin on model_corner.
     - moderate
     - the model takes the node capacitance and one excess-phase pole from cell benches at the
       same corner. The first cut confirms the size of the effect: block bench node_cap reads
       0.64-0.68 pF of parasitics per side on each node in the high range at tt, and the node
       equations with the measured nodes put the corners 0.3-0.5% above the transistors'.
       Built: vireo_gm carries cin, cout and a first-order excess phase (tau) fitted from the
       extracted cell's ac run at each corner. The model bench also runs the model without
       them: its high-range corner is 6.45% high at ss_cold and 6.59% at ff_cold (5.93-6.59% over
       the four corners), and with them 0.32% and 0.36%.
     - model bench (rows model_corner, model_corner_stretch, every corner; figures
       err_bare_high_pct and err_high_pct).
   * - DR-8
     - range_drv as two inverters gives RLO = RANGE: ranges swapped, ratio 0.5.
     - moderate (serious if built so)
     - one inverter, RLO = NOT RANGE (cells/range_drv.sp, now the RLO driver of
       cells/trim_drv.sp).
     - bench ac (row ratio); planted fault range_polarity (an inverter more ahead of trim_drv's
       RLO driver) fails row ratio.
   * - DR-9
     - HD3 margin claimed above 10 dB; the six other cells add coherently: about -41 dBc.
     - minor
     - plan text corrected; the -44 dBc row stays a stretch row.
     - bench hd3 (rows hd3, hd3_stretch, every corner).
   * - DR-10
     - planted fault 1 said gm rises 25% when the degeneration resistor is halved; it rises
       44-52%.
     - minor
     - text corrected. As built, the fault halves the drawn length of the four segments in
       the schematic and the layout alike (LVS still matches). Each segment's contact heads
       keep their resistance, so the total falls by about 37% rather than half, and the
       extracted cell's gm rises 31% (0.661 mS on the model bench at tt).
     - planted fault degeneration_halved (fails corner_low: 12.43-12.73 MHz over the 8
       samples) and degeneration_halved_model (fails model_gm: 0.661 mS).
   * - R2-1
     - the start-up and function bench ran in one range only, though func and startup bind in
       both: a large-signal CMFB fault in the high range (half the node capacitance, floating
       bottom plates) would ship unseen.
     - moderate
     - the tran bench ramps the supply from 0 V and plays both tones once in each range in one
       deck; it prints the worse common-mode error, the gain farther from -6 dB and the larger
       current.
     - bench tran (rows func_tt, func, startup, idd).
   * - R2-2
     - VCM was offered to the driving stage with no load limit: a driver drawing 10 uA from the
       divider lowers VREF by about 130 mV and puts every tail in triode at ss_cold, while every
       bench left VCM unloaded.
     - moderate
     - VCM is stated as a reference for gate loads only, at most 0.5 uA DC and 10 pF; every deck
       carries that load on VCM and takes its input common mode from the VCM pin.
     - every bench of signoff/vireo_ladder.toml; block bench bias_tree (vref_err_mv under the
       load, project row vcm_loaded).

First cut against the plan's design targets
-------------------------------------------

The first transistor cut (schematic) meets every built row of the specification at every corner,
but misses some of the plan's own design targets, which no locked row binds. None changes the
architecture; each is listed here as the starting point of the work on the corners.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - plan target
     - first cut (run)
     - effect and what follows
   * - node DC gain gm/G_node >= 30
     - 13.7 on V1, 20 on VL and V3 at tt (block bench node_cap: node conductance per side, less
       the terminating cell's gm on V1 and V3: 37 uS on V1, 25 uS on VL and V3; gm 0.506 mS)
     - the loads sit near the knee at Vsd = 0.4 VDD (doc/notes/gm_cell-output-conductance.md).
       DC gain -6.9 dB and attenuation 29.2-30.2 dB still meet their rows; open.
   * - VCTL <= 5 kOhm, CMFB amplifier gain 2-3
     - 12-15 kOhm, gain about 0.6 (block bench cmfb_node)
     - phase margin 67-90 deg in the whole filter (bench cmfb); the static common-mode error is
       up to 28 mV at ff_cold (bench tran, row startup, limit 50) against the plan's 20 mV.
   * - noise <= 250 uVrms at ss_hot, high range (DR-6)
     - 323 uVrms (bench noise); the split tails make 54-64% of the noise power (bench
       noise_contrib)
     - the row's 400 uVrms holds; the tails' share is kept as a stretch row of the project
       (noise_tail_share, at most 50%), missed.
   * - flicker corner below 1 MHz
     - 0.21 MHz at tt, both ranges (a fit of vin^2 = W + K/f below 3 MHz to the tt run of
       bench noise, a one-off least-squares fit run outside the benches; white part 77 nV/rtHz)
     - met; the white part is above the plan's 30-35 nV/rtHz, as the noise row above says.

Review of the first cut's changes to the plan
---------------------------------------------

The changes that the first cut made to the plan (the top split into vireo_filter with loop pins
and vireo_ladder joining them, the bias units, the CMFB amplifier and follower as built, VCM's
stated load, the two-range tran bench, the banks predistorted from measured nodes) were reviewed
by one reviewer who had no part in them and had only the specification, the lock, the plan, the
first review and a page listing the changes. The review worked by reading and arithmetic; no
circuit was simulated in it. It found no serious fault; its two moderate cases are below, each
then run here.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - R3-1
     - in the high range the switched half hangs in series with the switch's off capacitance and
       its bottom plate (0.12-0.18 pF added per side); predistorting only the fixed half leaves
       the low range 1.2% short and the ratio near 1.97, within 0.1% of the 1.92 floor once the
       plan's other allowances are added.
     - moderate
     - already handled: the switched half is sized from the low range's measured node
       capacitance and the fixed half from the high range's (scripts/predistort.py, block bench
       node_cap), and cap_bank carries a bottom-plate estimate on the switched half's plate.
     - bench ac (ratio 1.994-2.000 over the corners, 1.999-2.000 over 8 mismatch samples);
       block bench node_cap (row node_cap_ratio, 0.13-0.52% at every corner).
   * - R3-2
     - the CMFB loop's low gain (amplifier gm about 44 uS) makes every uA of load-to-tail
       imbalance about 10 mV of node common-mode error, and the design point is 1.5 uA short
       (80 + 1.9 x 15 against 110 uA); the plan's 20 mV has no margin left, and the W=12
       steered load lies in another model bin than its W=6.3 diode.
     - moderate
     - fixed with RV-1 below: the CMFB amplifier runs at 50 uA with a W=16 pair and 1.4 kOhm
       of degeneration, and its diodes take the steered loads' bin (W=11.1 against 12). Three
       attempts are recorded: the first cut (+28 mV at ff_cold), steered halves of two W=6.3
       devices on a working copy (+31.8 mV at ff_cold, worse), and the built change, -12 to
       +10 mV over the four corners (block bench cm_offset, schematic; doc/notes, CMFB: node
       common mode under mismatch).
     - block bench cm_offset (project row cm_static, at most 20 mV at every corner); bench tran
       (row startup, every corner, both ranges).

Review of the first cut, as built
---------------------------------

One fresh reviewer read the first cut's netlists and benches and ran short benches in a scratch
copy, after the whole filter met its rows on the schematic at the four corners.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - RV-1
     - node common mode under mismatch: 30 fixed-seed samples of bench tran at ff_cold give
       5.9 to 65.3 mV (limit 50), and one of 30 at tt reaches 50.4 mV. VBN and VBP each come
       from one small device whose draw reaches every tail and fixed load, and the CMFB loop's
       DC gain is low.
     - serious
     - the VBP reference is four repeated units (sigma 16.3 -> 10.3 mV at ff_cold), and the
       CMFB amplifier has more DC loop gain (50 uA, W=16 pair, 1.4 kOhm) with its diodes in the
       steered loads' bin. On the schematic the largest error over 30 samples is now 24.1 mV
       at tt and 34.9 mV at ff_cold (32.8 at ss_cold, 31.4 at ss_hot), phase margin at least
       69 deg (block bench cm_offset, bench cmfb). With the core extracted it is 23.2 mV at
       tt, 32.3 at ss_cold, 30.9 at ss_hot and 30.5 at ff_cold. The attempts are in doc/notes.
     - block bench cm_offset (project row cm_mismatch, 30 samples at each of the four corners,
       at most 50 mV)

Review of the corner and mismatch changes
-----------------------------------------

The changes made for RV-1 (the CMFB amplifier at 50 uA with a W=16 pair, 1.4 kOhm and W=11.1
diodes; the VBP reference from four units; the rows cm_mismatch, cm_static and out_offset; the
block benches moved to terminal quantities) were reviewed by one reviewer who had no part in
them and had the specification, the lock, the plan, the earlier reviews and the change. It ran
benches in a scratch copy on the schematic, before the core was drawn: bench cmfb with 30 samples
at ff_cold (V1 high range 67.8 to 70.8 deg), bench tran at every corner and in scratch variants
(a 10 ns supply edge, IBIAS 4 us late, a quasi-static supply sweep up and down, with no second
state found), the common-mode rows at all four corners and at nine crossings of supply and
temperature (worst 34.9 mV at ff_cold), the CMFB amplifier's headroom at ss_cold (160 mV on its
tails, 206 mV on its pair, 30 samples), and every other locked row against the first cut.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - RV2-1
     - ``.ci/run`` ran ``make layout`` in a commit where layout/core.tcl sourced cell scripts
       that did not exist yet, so CI stopped before any sign-off row ran.
     - serious
     - the cell scripts layout/gm_cell.tcl and layout/cmfb_amp.tcl landed in the same work;
       ``make layout`` fails when a cell's GDS is missing.
     - the whole ``.ci/run`` from a clean clone (README, Running it)
   * - RV2-2
     - cmfb_amp lost its estimated MIM bottom-plate capacitance (8 fF on CM) before its layout
       existed; no row moved (V1 high-range phase margin 69.4 against 69.8 deg at ff_cold).
     - minor
     - the cell is now drawn, and its extraction carries that capacitance in every instance.
     - ``signoff run signoff/core.toml`` (pex); every bench of signoff/vireo_ladder.toml
   * - RV2-3
     - bench fixtures and comments still described the old amplifier: the gm_cell bench's VCTL
       fixture (W=6.3 at 15 uA moved icm_ua by 1.8 to 3 uA), the bias_tree bench's 183 VBN
       units (189 now), N = 12/6.3 and a 5-9 MHz crossover in comments.
     - minor
     - fixtures and comments updated to the 50 uA amplifier (W=11.1 at 25 uA, 189 units,
       9-12 MHz).
     - block benches gm_cell and bias_tree
   * - RV2-4
     - block bench cmfb_node was optimistic against the whole filter: 77.7 deg at ff_cold
       against 69.4 deg in bench cmfb, its node carrying a nominal 5 pF bank plus 1 pF.
     - minor
     - the bench's node now carries V1's measured capacitance (block bench node_cap); it still
       reads about 8 deg above the whole filter (80.7 against 72.3 deg at ff_cold, extracted
       core), which the row's text says. The binding rows are cmfb_pm_low and cmfb_pm_high on
       the whole filter.
     - bench cmfb (rows cmfb_pm_low, cmfb_pm_high); block bench cmfb_node (rows cmfb_node_pm
       and, in signoff/core.toml, cmfb_amp_pm)

Crossings run
-------------

Each block's bench ran once outside CI at four crossings of the specification's ranges (``make
crossings``, record in doc/crossings.md, extracted core): slow and cold with typical passives
(ss, 1.62 V, -40 C), fast and hot at low supply (ff, 1.62 V, 85 C, res and cap low), and
passives against transistors (ss, 1.62 V, -40 C with res and cap low; ff, 1.98 V, -40 C with res
and cap high). Every row that binds at every corner held at all four: ratio 1.982 to 2.013,
attenuation at least 29.3 dB, HD3 -50.0 dBc at worst, noise at most 326 uVrms, CMFB phase
margin at least 78.5 deg, passband gain -6.87 to -7.27 dB, node common mode within 8.7 mV (33.8
mV with 30 samples), gm_cell phase within -0.35 to +0.08 deg, least tail margin 170 mV. The
misses were all of rows that bind at fewer corners:

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - CX-1
     - the corners move with process and passives: 8.46 / 17.04 MHz with ff and res and cap
       high, 12.79 / 25.34 MHz with ss and res and cap low, 11.16 / 22.19 MHz at ff, 1.62 V,
       85 C (rows corner_low and corner_high bind at typical, with mismatch).
     - none (no row binds there)
     - none: the specification's corners are untrimmed at typical, and over process the corner
       follows R C by design (-25% to +30% in the plan); the master-slave tuning loop that
       follows later removes it. The ratio holds at every crossing.
     - crossings run; bench ac (rows corner_low, corner_high at tt, ratio at every corner)
   * - CX-2
     - gm_cell's gm 0.52 to 0.59 mS at three crossings (row gm_cell_gm, 0.50 mS +-3%, binds at
       typical).
     - none (no row binds there)
     - none: gm follows res_high_po over process by design, and the whole filter's rows judge
       its effect.
     - crossings run; block bench gm_cell (row gm_cell_gm at tt)
   * - CX-3
     - bank switch Ron 10.62 Ohm at ff, 1.62 V, 85 C (row switch_ron, at most 10 Ohm, binds at
       ss_cold, where the plan bounds it).
     - minor
     - none: omega_c Ron C is 0.0036 there (9.6 MHz, 5.6 pF), under the plan's 0.005, and the
       ratio holds (1.988 at that crossing); the same 10.6 Ohm stands at ss_hot.
     - crossings run; bench ac (row ratio, every corner)

Model and records
-----------------

The Verilog-A model (model/vireo_gm.va) and its bench were built after the core was drawn. They
change nothing in the circuit. The cases met while building them:

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - M-1
     - the model filter's operating point latched at ss_cold (nodes at -20.8 V and +53.8 V,
       CMFB outputs railed, corners at 82.9 / 206.7 MHz): the model's linear common mode has
       an unstable mode once the CMFB amplifiers rail (doc/notes/model-common-mode-latch.md).
     - moderate
     - the model filter's decks set the six node nets to 0.6 VDD by .nodeset, and the model
       file says that a filter of these cells needs it. Bounding the common-mode current
       instead left the operating point unconverged after 11 minutes.
     - model bench at every corner (row model_corner: 0.24-0.37%).
   * - M-2
     - a DC fit and an ac fit of one cell could disagree by a drive amplitude or a current
       read twice, and a cell with crossed outputs would enter the model with the wrong sign.
     - minor
     - the fit stops when gm from the DC sweep and abs(Y21) at 1 MHz differ by more than 2%,
       and when the fitted gm is not positive.
     - tests/test_meas_fit.py.
   * - M-3
     - at the end of the supply ramp the node common modes overshoot VREF by up to 0.39 V
       (low range) and 0.53 V (high range) before they settle, about 2.7 us after the ramp
       starts (plot startup_tt.png, tt).
     - minor
     - none: the nodes stay inside the rails and settle long before the idle window. The
       startup row judges the settled common mode only.
     - bench tran (row startup, every corner); make plots.

Review of the model work
------------------------

One fresh reviewer read the model, its bench and fitting code, planted fault 1, the records and
the datasheet, and ran the model bench at the four corners, bench ac and tran at tt, the fault
at tt, one records deck and hand decks in scratch copies. It found nothing that breaks the
model, the fit or the fault, and the cases below. It did not run the whole configuration.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - MR-1
     - a model parameter that ngspice ignores (a renamed parameter, a stale .osdi) only gives a
       warning, and the bench passed: go, cin or tau renamed left model_corner at 1.1-2.8%.
     - moderate
     - the model bench and the records script fail on "unrecognized parameter" and "model
       issue" lines. The bench also fits the fitted model again in the same fixture and stops
       when any parameter comes back more than 1% off (0.001% at worst over the corners).
     - model bench, every corner (figure round_trip_err_pct).
   * - MR-2
     - the fault patch said gm rises by about half; it rises 31%.
     - minor
     - patch header corrected.
     - planted fault degeneration_halved.
   * - MR-3
     - the datasheet gave the model's HD3 as 3.5 dB optimistic at 700 mVppd (3.3 dB in the low
       range) and its model-only linearity rows without that caveat.
     - minor
     - text corrected; the model-only rows say they are likely optimistic.
     - make records (doc/records.md).
   * - MR-4
     - the records script printed its conclusions (clear of the numerical floor, deck equal to
       the bench) whatever the numbers were.
     - minor
     - each sentence is printed only when its bound holds (20 dB above the floor, 0.1 dB for
       half the step, 0.05 dB from bench hd3); otherwise the figure is listed as not taken and
       the script exits non-zero.
     - make records.
   * - MR-5
     - the model had no VCTL capacitance (291 fF per extracted cell, 0.6-0.9 pF on each CMFB
       output), no VBN and VBP pins, and idd at any supply: it is not valid for CMFB loop
       dynamics or start-up.
     - minor
     - cctl added and fitted from a VCTL ac run (288-294 fF over the corners); the model file
       and the datasheet state its scope.
     - model bench, every corner (figure cctl_ff).

Review of the drawn core and the model, as built
------------------------------------------------

One fresh reviewer read the extracted netlists against the schematics, the benches' sources and
loads and the CMFB loop-break method, and ran single benches at single corners in a scratch copy.
It found no serious fault.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - RB-1
     - the tail-margin row drove the gm_cell bench with +-37.5 mV a side, half of G1's drive in
       the hd3 bench: 168.8 mV as written, 148.8 mV at the hd3 drive (ss_cold).
     - minor
     - the bench drives +-75 mV a side, and the row and the cell's comment say +-150 mV
       differential.
     - block bench gm_cell, row gm_cell_tail at every corner (148.8 mV at ss_cold).

Review of the tuning loop's plan
--------------------------------

One fresh reviewer read the specification and the whole plan before the loop was designed and
worked by hand and with a time-step model of the master; it ran no ngspice. The plan was fixed as
below before design.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - TR-1
     - reset levels from a 10 uA ladder: the trial starts at +29 mV instead of -195 mV (no
       lock); with 20 pF on each tap the decision is biased by 3.5% of the ramp.
     - serious
     - third input state (both gates held) during RESET; two followers of tune_ref drive the
       reset levels; the dV divider and the threshold hang between their outputs.
     - block bench tune_start, row tune_start (start level within 0.1% of 2 Vs of -Vs), every
       corner. Missed at ss_hot (+0.38% at code 63, the reset lines still
       settling) and ss_cold (-0.18%): on signoff/pending.
   * - TR-2
     - three periods a trial leave no edge for the decision: the next trial code reaches the
       master as its reset opens, and RESET closing on the strobe edge races the comparator.
     - serious
     - four periods a trial (RESET, A, B, DECIDE), the next code applied on the edge that starts
       RESET, DONE at 40 periods.
     - bench logic (trial steady through A, B and DECIDE, edges 3, 16, 39 and 40, every target,
       rows logic_bench and logic_reset); bench tran, row tune_done, every corner.
   * - TR-3
     - the SAR truncates (the corner high by up to one LSB), and a 2-LSB rewrite window in
       tracking lets the filter run 2 LSB off.
     - serious
     - the master's fixed part is half an LSB small; tracking moves the code by one LSB after
       four passes agree.
     - bench logic (drifting target: within one LSB at every pass end); bench tune, rows
       tune_low and tune_high. The logic bench holds; the tuned corner misses 3% at the 1.62 V
       corners (TL-1, TL-3).
   * - TR-4
     - a unit that never conducted has a floating bottom plate, so closing it at DONE moved every
       node's common mode by up to -247 mV.
     - serious
     - the preset (PREN low) holds every unit and the range switch on while RSTN is low; RSTN
       low for 2 us after the supply settles; thermometer segments of 8 units; tracking moves
       one LSB at a time.
     - bench tran, the whole circuit from the supply ramp through RSTN, the loop and DONE at
       every corner: rows startup and tune_cm_step (largest node common-mode step within 1 us of
       DONE, at most 50 mV); figures in the README (Results). The glitch of a tracking rewrite at ff_cold has no run
       yet (signoff/pending).
   * - TR-5
     - the error budget left out the filter's own corner against gm/C and the parasitics that the
       master lacks: sum 6.5%, RSS 2.6%.
     - serious
     - the master's fixed capacitance is twice V1's including its parasitics (dummy cells, a
       copy of the sense network), judged at codes 0, R0 and 63; the budget is kept with
       systematic and random lines apart (README, Tuning loop).
     - block bench tune_cap_ratio, row tune_cap_ratio at every corner; bench tune, row
       tune_mismatch (30 samples at tt and ss_hot). tune_cap_ratio is -0.49 to +0.04% against its
       0.3%, and tune_mismatch cannot hold while the nominal corners miss: both on
       signoff/pending.

Review of the tuning loop, as built
-----------------------------------

One fresh reviewer, given the specification, the plan and the built loop in a scratch copy,
while the master was still being worked on. It ran bench tune at the four corners, tran at
ff_cold, the logic bench, tune_trial at tt with VDD at 1.62 V, and decks of its own around
tune_cmp and the master's banks. It ran no mismatch samples, no tracking or override on
transistors and not the flow. Its figures below are from that state; the fix column says what
changed after it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - TL-1
     - the tuned corner is outside +-3%: +3.0% at tt (code 22), +9.0% at ss_hot (code 0, the
       bottom of the range), +8.5% at ss_cold, -1.2% at ff_cold.
     - serious
     - TL-2 and TL-4 fixed, the lock aimed at R0 + 0.5 at tt: now +0.4% at tt, -2.0% at
       ff_cold, +5.4% at ss_cold and ss_hot. Open: three attempts in
       doc/notes/tune-corner-spread.md.
     - bench tune, rows tune_low, tune_high, tune_mismatch (on signoff/pending) and tune_lock.
   * - TL-2
     - the comparator decided 2 to 3 ns before STROBE on a lagging preamp: 8 to 11 mV, 2 to 3
       codes low.
     - serious
     - the latch clock is delayed about 4.5 ns onto the held node and the preamp is faster.
     - block bench tune_trial, figure cmp_ok (the answer against the sign of V_d - Vs) at every
       corner; no row reads it yet.
   * - TL-3
     - the master's lock moves with the supply, the filter's right code does not: tune_trial's
       crossing code 24.8 at 1.8 V and 21.5 at 1.62 V at tt.
     - serious
     - not found in this round; 3.3 to 3.9% of 2 T dV is lost in the input switches and taps,
       the rest is not located.
     - bench tune at every corner (rows on signoff/pending).
   * - TL-4
     - the master's banks were a stale copy of V1's, and wfb equal to wf left out the half LSB
       of TR-3: the master about 1.3% heavy.
     - moderate
     - the master's banks take V1's final sizes and its second bank is re-trimmed (wfb 14.90).
     - block bench tune_cap_ratio, row tune_cap_ratio (on signoff/pending at -0.49%).
   * - TL-5
     - TR-1's start error was 0.17 to 0.83% of 2 Vs and no row read it.
     - moderate
     - row tune_start added; the reset followers are stronger and the reset input cancels the
       cell's output conductance. Still missed at ss_hot and ss_cold.
     - block bench tune_start, row tune_start (on signoff/pending).
   * - TL-6
     - row tune_done (2.0 to 2.1 us) passed 41 periods (2.093 us).
     - minor
     - the window is 40 rising edges for any phase of RSTN, 2.03 to 2.085 us.
     - bench tran, row tune_done.
   * - TL-7
     - fault sar_polarity_tune was aimed at tune_low, which fails without the fault.
     - minor
     - the fault is aimed at row tune_lock (the loop within 10%), which holds without it.
     - planted fault sar_polarity_tune.
   * - TL-8
     - CPU time far above the plan: about 2 min a tune run against 10 s, tran up to 16 min at a
       corner on the shared machine.
     - moderate for CI
     - the loop deck holds only the tuning blocks and the filter's bias tree, and CLK stops
       after DONE in tran; the benches were then cut with every row and sample kept (case PC-3
       below). CI prints its CPU time.
     - the timed CI run (README, Running it).

Review of the tuning loop from the product's start
--------------------------------------------------

Two fresh reviewers read the loop as it landed and ran bench tune, the loop deck from a
power-down start, block bench tune_trial and the tuning blocks' operating points; a third read
the corrected plan and ran nothing. Their cases are below. TM-2 and PC-3 are fixed here; the
others change the design and are the work of the next issue, "The loop tunes the product: the
master's chopper (TL-3) and its power-up (TM-1) fixed".

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - TM-2
     - bench tune and the master's block benches started warm: d_cosim's outputs read 0 until
       the first CLK edge, so the power-down line (active high) was low at the operating point
       and the tuning blocks were settled when the pass started. In bench tran the preset
       (PRE = NOT RSTN) also read 0, so the filter's units floated through the supply ramp.
     - serious
     - every line out of the controller is 0 in reset: the master's enable EN_M is active high
       and the banks' preset PREN active low (rtl/tune_ctrl.sv, tune_logic, trim_drv,
       tune_master, tune_ref, tune_cmp). The operating point is now the product's reset state.
       Bench tune starts from it with the supply on, as after a long power-down, and bench tran
       from its supply ramp with RSTN low. Note tune_ctrl-reset-levels.
     - bench tune's printed powered-down operating point (VCM_M at VDD, Vs at 0, under 0.1 uA
       in the tuning blocks at every corner); rows tune_low, tune_high, tune_lock and
       tune_mismatch from that start; bench logic (rows logic_bench, logic_reset) on the new
       levels; the master's block benches name their start in their first lines.
   * - TM-1
     - from the product's start the one-shot pass runs before the references settle: VCM_M
       starts at VDD, and the first trials are judged before it settles. From the long
       power-down bench tune sets codes 25, 7, 3 and 58 at tt, ss_cold, ss_hot and ff_cold
       (worse range -1.2, +10.5, +3.6 and -2.7%), against 24, 10, 2 and 57 from a warm start,
       and bench tran sets 23, 7, 1 and 58 from power-on (+1.8, +10.5, +7.2 and -2.7%);
       tune_lock's 10% fails at ss_cold (bench tune in the CI run of commit ba67187, bench
       tran on the sources of commit 2276406).
     - serious
     - fixed: tune_ref keeps VCM_M and its followers' gate string on in power-down (29 to 36 uA
       in the tuning blocks), the master's node is held at 0.6 VDD by a divider of its own, the
       pair's gates wait for the master's bias at the enable (note tune-enable-settling), and the
       settling count stays 16 edges (13 periods), with its arithmetic in rtl/tune_ctrl.sv.
       Codes 24, 14, 6 and 55 from the long power-down, tuned within -1.52 to +0.51%.
     - bench tune and bench tran at every corner: rows tune_low, tune_high, tune_lock,
       tune_mismatch (30 samples at tt and ss_hot), tune_settle_vs, tune_settle_vcm,
       tune_settle_vmid, tran_settle_vs, tran_settle_vcm, tran_settle_vmid, tune_first_pass,
       tune_pd_current; planted fault settle_quarter (row tune_settle_vs).
   * - TL-3
     - the master's lock moves 3.4 codes from 1.8 to 1.62 V at tt: the output chopper's
       transmission gates (4.0 to 5.2 kOhm) stand between the cell's output conductance and the
       node, so the node gets gm/(1 + go R).
     - serious
     - fixed: the chopper is 16 um (nfet) and 64 um (pfet), 0.07 to 0.34 kOhm, go R at most
       0.30%; the divider is 56/144 and the second bank's wfb 14.435 (note
       tune_master-chopper-resistance). The 0.3 kOhm bound misses at ss_cold (0.34 kOhm in the
       supply trials) and the lock still moves 1.8 to 2.1% over the supply with the filter's own
       right code, so both stand on signoff/pending.
     - block bench tune_trial, rows tune_lock_supply and tune_cmp_answer, figures chop_r_ohm and
       chop_gor_pct; bench tune, rows tune_supply, tune_low and tune_high.
   * - PC-1
     - holding the powered-down master's node at VCM_M would load the reference that the TM-1
       fix keeps alive (173 kOhm against 220 uA of tails or 2 x 10-17 pF).
     - serious
     - fixed: the node is held from the master's own divider (2.5 uA). The tails are stopped by
       the pair's gates, not by a source switch (case RF-1 below).
     - bench tune, figures vcm_pd_mv, vmid_pd_mv and row tune_pd_current.
   * - PC-2
     - the 0.05% settling rule, a 9 uA power-down set and DONE within 3.5 us could not all hold.
     - serious
     - fixed with those budgets: 40 uA always on (29 to 36 uA measured), DONE kept at 40
       periods.
     - rows tune_settle_vs, tune_settle_vcm, tune_settle_vmid (bench tune) and tran_settle_vs,
       tran_settle_vcm, tran_settle_vmid (bench tran, from power-on); row tune_done.
   * - PC-3
     - 60 CPU-minutes for the whole CI did not add up with every sample kept, and the last CI
       used 355 CPU-minutes and timed out.
     - serious
     - the benches are cheaper with every row, corner and sample kept: the master's replica of
       V1's parasitics is its cells' drain devices and a bare sense network (note
       tune_master-replica-cost), bench tune's loop deck on KLU with a 4 ns step, bench tran cut
       to 7.5 us a range at a 2 ns step, the block benches' steps and runs cut (note
       block-bench-steps), mismatch samples print only what their rows read, and no ngspice
       process limit is shorter than its bench's minutes. CI prints its CPU time: 101.2
       CPU-minutes on six cores (19 min wall) and 105.4 pinned to two (54 min wall), commit
       ba67187; both exit 0, with core at SIGNOFF PASS and vireo_ladder at SIGNOFF OPEN.
     - the timed clean-clone CI run and the same run pinned to two cores (README, Running it).
   * - PC-4
     - the chopper bound did not close (0.54% against 0.5%), and a 0.5-code supply row would
       fail by design.
     - serious
     - the supply move is row tune_lock_supply (at most 1%), missed by design at 1.8 to 2.1%
       because the filter's right code moves with it; row tune_supply judges the tuned corner's
       move (-0.08 to +0.36%). Both on signoff/pending or met as stated.
     - block bench tune_trial, row tune_lock_supply; bench tune, row tune_supply.
   * - PC-5
     - "the second pass's code equals the first's" is flaky near a threshold and blind to an
       error of 0.5 LSB.
     - serious
     - fixed: row tune_first_pass, V_d - Vs at the first trial (code 32) of the first pass
       against the second, within 0.05% of 2 Vs; the two passes' codes are figures.
     - bench tune with TRACK high, row tune_first_pass (-0.033 to +0.015%).

Minor, fixed here: PRE read 0 before the first CLK edge, so the units floated in bench tran
(TM-2's fix); tune_trial's comparator check read codes 16, 24 and 32, 20 to 69 mV from the
threshold, and is now judged at the lock code and one code either side (within a few mV of
Vs). Of the other minor cases, three were taken with TL-3 and TM-1. The corrector was rebuilt
with tune_ref's power-down (its tail on the filter's VBN, correcting at the gate string's foot),
and VMID now sits 3 to 80 mV above VCM_M in power-down (bench tune's vmid_pd_mv); the gap during
a pass has no figure yet (case RF-3 below). The node's drift in DECIDE is the comparator's timing against the bench's
reading, and is shown harmless at the lock code and one code either side by row tune_cmp_answer
(note tune_cmp-decide-error); and the tail-coupling comment now cites bias_tree's 2 x 1.82 pF.
CLK stopping after DONE in bench tran and CMP entering the code register unsynchronised stay
open.

Review of the reset levels, the master's replica and the cheaper benches
------------------------------------------------------------------------

One fresh reviewer read this work in a scratch copy and ran benches at tt only: tune, tran,
tune_trial (also at a 0.05 ns step), tune_cmp over 30 samples (also at a 0.02 ns step),
tune_start, node_cap, hd3 at 1 and 2 ns, and tune_cap_ratio at the four corners with the old
dummy cells put back. It did not run the other corners of tune and tran, the mismatch samples of
tune, the step and tolerance checks of the loop deck and tran, or CI.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - RX-1
     - the master's new replica of V1's parasitics has 5.8 to 10.2 fF a side less at code 0
       than the old dummy cells at the same wfb (14.95): tune_cap_ratio's worst code is -0.44,
       +0.04, -0.47 and -0.49% against -0.32, +0.11, -0.36 and -0.32% with the old dummies. The
       note had compared the old at wfb 14.90 with the new at 14.95.
     - moderate
     - the note and the cell's comment corrected with the equal-wfb comparison. One try (the
       copy's pair gates and sources on VCM_M) did not close the gap; the missing capacitance is
       not located. Open: the second bank is re-trimmed with the chopper in the next issue.
     - block bench tune_cap_ratio, row tune_cap_ratio at every corner (on signoff/pending).
   * - RX-2
     - bench tran printed only the code it read, not the tuned corner at that code, so the
       tuned-corner figures came only from bench tune's long power-down start.
     - moderate
     - bench tran runs bench tune's ac deck at the code each range wrote and prints
       tuned_err_low_pct and tuned_err_high_pct (figures, no row); the README's tuned-corner
       table gives both starts.
     - bench tran at every corner (figures only until the tuned-corner rows hold).
   * - RX-3
     - bench tran's idle window starts 0.8 us after DONE, while the node common mode is still
       about 0.1 mV off from DONE's step (1.55 against 1.64 mV in the old, later window).
     - minor
     - stated in the datasheet and in the tran note; the rows are far from their limits.
     - bench tran, row startup.
   * - RX-4
     - at the operating point the master's trial lines read 0, not R0, so R0's units in the
       master's banks are open until the first CLK edge.
     - minor
     - stated in the reset-levels note; the master is off then and its node is reset at every
       trial. Not measured.
     - none yet.
   * - RX-5
     - hd3's 2 ns largest step had no recorded half-step check.
     - minor
     - both figures in the deck: -53.961 dBc at 2 ns against -53.957 at 1 ns at tt.
     - bench hd3, rows hd3 and hd3_stretch.
   * - RX-6
     - the tran note's timeline still started CLK at 1.5 us, and case PC-3 called both CI runs
       green although vireo_ladder ends SIGNOFF OPEN.
     - minor
     - both wordings corrected.
     - none needed.

Checked and holding (reviewer's reading and runs at tt): the renames' polarity and port order in
the RTL, tune_logic, trim_drv, tune_master, tune_ref, tune_cmp, vireo_filter, vireo_ladder and
every bench; bench tune's powered-down start (VCM_M 720 mV above 0.6 VDD, Vs 0, 0.022 uA);
sample runs printing only what tune_mismatch reads; bench tran's figures against the README;
tune_trial's coarser step (crossing code 24.621 against 24.614 at 0.05 ns, the same answers);
tune_cmp's offset sigma unchanged by its step (0.8131 against 0.8134 mV); the replica's device
widths and junction areas at five times gm_cell's drains; sar_polarity_tune on the pending list.

Review of the loop's fixes for TL-3 and TM-1
--------------------------------------------

One fresh reviewer read the fixes for TL-3 and TM-1 in a scratch copy (tune_master, tune_ref,
tune_cmp, the controller's settling count, the new rows and the planted fault) and ran bench
tune and block bench tune_trial at tt. It did not run the other corners, the mismatch samples or
CI. Its cases, and two found afterwards (RF-10, RF-11), are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - RF-1
     - the master's tail source switch sat on the replica gm_cell's VSS pin, which is also the
       cell's body and its substrate taps, so on the shared substrate it could not cut the
       tails, and the cell's devices had their bodies off VSS in the simulation only.
     - serious
     - the switch is gone and the cell's VSS pin is on VSS. EN_M low stops the tail current by
       pulling the pair's gates to VSS. The plan's "cut by a source switch" cannot be built on
       the unchanged gm_cell, whose tails have no source pin of their own; the tails stay on the
       filter's VBN as the plan asks.
     - bench tune, figures vbn_step_en_mv and vbn_step_done_mv and row tune_pd_current; bench
       tran, row tune_cm_step.
   * - RF-2
     - new rows that miss (tune_lock_supply, tune_cap_ratio, tune_start) were not on
       signoff/pending.
     - serious
     - every row that misses stands on signoff/pending with its best figure and reason.
     - CI prints signoff/pending; `signoff run` names every row it judges.
   * - RF-3
     - during a pass VMID sits 24 to 85 mV above VCM_M (the corrector's gain is 5 to 9), and no
       figure shows it.
     - moderate
     - open. The node's common mode follows VMID, not VCM_M, so the loop's lock does not read
       the gap; bench tune prints vmid_pd_mv, VMID's level against VCM_M in power-down.
     - bench tune, figure vmid_pd_mv.
   * - RF-4
     - the row the plan asked for (the lock's move over the supply, at most 1%) and the row
       built (the tuned corner's move) differ, and the supply deck starts powered up.
     - moderate
     - both rows now: tune_lock_supply (the lock's move, missed by design, on
       signoff/pending with the analysis) and tune_supply (the tuned corner's move). The supply
       deck's first lines say that it starts powered up and settled, as during a pass.
     - block bench tune_trial, row tune_lock_supply; bench tune, row tune_supply.
   * - RF-5
     - pass_diff's reading instants come from an interpolated edge, and the comments said
       otherwise.
     - minor
     - comments corrected; the instants are kept.
     - bench tune, row tune_first_pass.
   * - RF-6
     - bench tune's docstring claimed a time constant that no figure measures.
     - minor
     - claim removed.
     - none needed.
   * - RF-7
     - a comment in tune_master still named the hold divider's old current.
     - minor
     - comment corrected (2.5 uA, 173 kOhm).
     - none needed.
   * - RF-8
     - tune_ref's and tune_master's n-well junctions have no ESTIMATE capacitance.
     - minor
     - open.
     - none yet.
   * - RF-9
     - the comparator's tail sources float in power-down, and tune_master's VCM_M pin is no
       longer used inside the cell.
     - minor
     - open; the comparator draws no current then (row tune_pd_current) and the pin is kept
       for the top's wiring.
     - bench tune, row tune_pd_current.
   * - RF-10
     - with the tail switch gone, EN_M's fall at DONE took the replica pair's gates and the
       own bias branch's switch down in about 20 ns at ff_cold, and VBN's step lifted the
       filter's node common mode by 54.1 mV (row tune_cm_step, at most 50).
     - serious
     - both now go from VBN-biased sinks, over about 0.5 and 1 us: tune_cm_step 20.8, 12.9,
       19.3 and 14.9 mV at tt, ss_cold, ss_hot and ff_cold (note tune_master-power-down).
     - bench tran, row tune_cm_step; bench tune, figure vbn_step_done_mv.
   * - RF-11
     - the master's capacitance depended on how the product started: the bottom plates of its
       banks' off lines float (its banks had no preset), sat at 0 V after a long power-down and
       near the node's 1 V after a supply ramp, so the node's capacitance differed by 0.6 to
       0.9% and bench tran set one code more than bench tune at tt (25 against 24) and, in the
       high range, at ss_cold.
     - moderate
     - fixed: the controller's new line PREN_M holds the master's banks preset until the first
       RESET of a pass (note tune-code-power-on-history, with the two attempts that were not
       kept).
     - benches tune and tran at every corner, their codes side by side (24, 14, 6, 55 in both);
       bench logic checks PREN_M in reset, through the settling count and at the pass's end.

Review of the loop's late changes
---------------------------------

One fresh reviewer read the slow power-down at DONE (RF-10's fix), the bias-ready line and its
50 fF to VBN, and the controller's new line PREN_M (RF-11's fix), in a clean copy of commit
8360a5a, and ran at tt only: bench logic, bench tune (also with PREN_M moved to EN_M),
tune_master_pm (also with the preset held on), and plain ngspice runs of bench tune's loop deck
stopped at 5.7 us and with TRACK raised 0.37 us after a one-shot DONE. It did not run bench
tran, other corners, mismatch samples, the other block benches, the crossings or CI. Every bench
tune row held at tt, and the logic bench passed.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 26 24

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - test or run that covers it
   * - RG-1
     - at DONE the master's loads switch off at once (xmpo pulls VBPM to VDD) while its tails
       are released over about 0.7 us, so the node's common mode falls from 1.10 to 0.36 V and
       the weak hold brings it back with about 10 us (loop deck at tt, to 5.7 us). The tuning
       blocks draw 34.7 uA while it recovers, against 32.7 uA before RSTN.
     - moderate
     - open: the loads must go down with the tails (xmpo on the slow line, or VBPM pulled up
       through a VBN-biased path). It matters for a pass started soon after a power-down (RG-2).
     - none yet; a bench tune variant with TRACK raised soon after DONE is proposed.
   * - RG-2
     - with every unit on through the settling count the master's CMFB crosses over at
       0.65 MHz (2.56 MHz released at code 0), and the node is still 13 mV from its later level
       at the first RESET (tt). After a short power-down (RG-1) it is 70 mV low there, and a
       pass started 0.52 us after DONE is 0.088% of 2 Vs off the pass before (0.48% with PREN_M
       on EN_M).
     - moderate
     - open: release the preset a few periods before the first RESET and fix RG-1.
     - bench tune's rows tune_first_pass and tune_settle_* from the long power-down (met at
       the four corners); the restart case has no bench yet.
   * - RG-3
     - the 50 fF from VBN to RDYB was sized before the slow power-down of RF-10 joined it, and
       now RDYB's rise returns its charge before the tails release theirs: VBN steps +5.7 mV
       at the power-down (bench tune, tt), against -13.8 mV before both changes.
     - moderate
     - open; row tune_cm_step holds at 12 to 24 mV over the corners with both changes (bench
       tran on the sources of commit 8360a5a). RDYB's pull-up could track the tails' release.
     - bench tran, row tune_cm_step; bench tune, figure vbn_step_done_mv.
   * - RG-4
     - the commit of PREN_M claimed codes that no note recorded, and the note and RF-11 still
       said open.
     - moderate
     - the note and RF-11 now give the commands and figures of the runs at the four corners.
     - none needed.
   * - RG-5
     - the enable note's figures were measured without the slow power-down, on a branch that
       never stood on main.
     - minor
     - the note now gives the merged design's figures as well.
     - none needed.
   * - RG-6
     - the slow release outlasts bench tune's 0.3 us window after the power-down, and overlaps
       bench tran's idle window (idd and the common-mode error are read while it ends: 35.0
       against 34.7 uA settled at tt).
     - minor
     - open; the rows read there (startup, idd) are far from their limits.
     - bench tran, rows startup and idd.
   * - RG-7
     - nothing fails if PREN_M is wired wrong: the master model in bench logic ignores it, no
       planted fault covers it, and no row compares bench tune's and bench tran's codes.
     - minor
     - open: the master model should flag a phase line high while PREN_M is low, and a fault
       with PREN_M tied high needs a row that reads both benches' codes.
     - bench logic checks PREN_M at edges 15, 16 and 40 and at the tracking passes' ends.
   * - RG-8
     - INA and INB float for about 67 ns between the enable and the ready line's fall (within
       -4 to +2 mV at tt).
     - minor
     - open; the sinks could be gated by RDYB instead of PD.
     - none yet.

Found afterwards, in the CI run of commit 8360a5a: planted fault sar_polarity_tune was not
caught. Bench tune read the first pass's code from the last trial code and CMP as the right
polarity keeps them, and stopped on its own check when that disagreed with DONE's code (62
against 63), before row tune_lock was judged. The bench now takes the first pass's code from
DONE's write and the second pass's from the trial lines, where the controller leaves the kept
code when it powers the master down; neither reading assumes the SAR's polarity. With the
planted bug, `signoff sim signoff/vireo_ladder.toml tune --corner tt --samples 0` on a patched
copy prints code 63 and row tune_lock missed at 32.1%; without it, codes 24 and 24 and every row
as before.

Found afterwards, in the crossings run on the sources of commit a9c0919 (doc/crossings.md): row
tune_first_pass misses at three of the four crossings (-0.061 to -0.090% of 2 Vs against
0.05%), with the same code in both passes and the tuned corner within -2.4 to +2.2%. Moderate;
open, on signoff/pending (first_pass_crossings). The note "The first pass at the crossings"
splits it at ss_cold_rc_low: the first trial's ramp is 0.154% of 2 Vs smaller in the first
pass and Vs at the end of the first RESET 0.074% lower. Covered by the crossings run (outside
CI); the lock's corners hold in CI.

Found afterwards, in the documents: the tuned corner was quoted without saying it holds at the
pass's temperature and supply; a held code drifts like the untrimmed corner (8.34 MHz ss_cold,
7.35 ss_hot, bench ac, CI run bf73348). Moderate; fixed.
