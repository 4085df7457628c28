# Design notes

One note for each design failure met, with its symptom, cause and fix (or why it stays open).
Every figure in these notes comes from a simulation of the schematic (no layout is drawn yet),
run on 2026-12-24 with the bench that the note names, through `signoff sim` at the corner it
names. The measurement code's note (meas-development.md) takes its figures from its tests and
from one small passive ngspice deck that it names; no figure in these notes is from a model or
an extracted layout.
