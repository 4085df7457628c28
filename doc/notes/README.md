# Design notes

One note for each design failure met, with its symptom, cause and fix (or why it stays open).
Every figure in these notes comes from a simulation of the schematic (no layout is drawn yet),
run on 2026-12-24 with the bench that the note names, through `signoff sim` at the corner it
names; figures of the measurement code's notes come from its tests.
