# Design notes

One note for each design failure met, with its symptom, cause and fix (or why it stays open).
Every figure in these notes comes from a simulation run on 2026-12-24 or 2026-12-25 with the
bench that the note names, through `signoff sim` at the corner it names. The notes written before the core was
drawn quote the schematic. gm_cell-layout.md, cmfb_amp-layout.md and the last part of
ladder-predistortion.md quote the drawn cells and their extraction. The measurement code's
note (meas-development.md) takes its figures from its tests and from one small passive ngspice
deck that it names. model-common-mode-latch.md quotes the model bench, which compares the Verilog-A model with
the transistors; no other note quotes a model.

The tuning blocks' notes (tune_*.md) quote signoff sim runs of their block benches at the
corner they name, schematic blocks with the core extracted unless they say otherwise. Where a
note gives waveform levels from inside a trial, they come from plain ngspice runs of the deck
that signoff wrote for bench tune_trial at tt, with the cells edited in a scratch copy and the
change then made in the cell; the note says so.
The two comparator notes of 2026-12-25 (tune_cmp-offset-input-pairs.md and
tune_cmp-decide-error.md) also quote scratch copies of the decks that signoff wrote for benches
tune_cmp, tune_trial and tune_cap_ratio, with the cell or the deck edited as each note says.
The note on the master's capacitance ratio after the references' power-down
(tune_master-cap-ratio-references.md) quotes scratch copies of the deck that signoff wrote for
tune_cap_ratio in the same way.
The note on the enable's settling (tune-enable-settling.md) quotes scratch copies of the decks
that signoff wrote for benches tune and tran in the same way, with the figures computed by the
benches' own functions.
