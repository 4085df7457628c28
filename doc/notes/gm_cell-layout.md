# gm_cell: drawing and extraction

Each item below failed while gm_cell was drawn in layout/gm_cell.tcl (Magic DRC and KLayout DRC,
netgen LVS through `signoff run signoff/core.toml --only drc,lvs`) or when its extraction was
first simulated (block bench gm_cell through `signoff sim`).

**Devices off their grid.** With gate contacts on one side only, the kit's MOSFET generator does
not centre the device on its origin (about 0.2 um off), which gave metal 1 spacing and via
errors. The script now measures each generated cell's diffusion and contact boxes and places the
device by its diffusion centre.

**Via1 on a narrow column.** A 0.26 um via1 on a 0.23 um source or drain column fails Magic's
via.5a. Every via1 now gets a 0.26 x 0.32 um metal 1 pad.

**Tap ring corners.** li.5 failed where the contacts overlap at the ring's corners. Local
interconnect now covers the whole tap strip.

**MIM bottom plate.** Joining the bottom plate to the source line on metal 3 within 1.34 um of
the capacitor fails Magic's capm.11 and KLayout's m3.3cd. Each capacitor moved out so that the
line is 1.47 um away, and the join is as tall as the plate.

**Resistor segments.** The degeneration halves are drawn as two series segments each, for the
R1 R2 R1 R2 interdigitation. Two 4.25 um segments add a second pair of contact heads, and even
3.675 um segments (from the nominal contact resistance) left gm 0.75% high, because the end
resistance has a voltage coefficient that grows as 1/l. With the kit's model an 8.5 um bar is
1111.4 Ohm with about 143 Ohm of ends, so the segments are 3.62 um (1111.1 Ohm a half). The
end-to-body split moves gm over the corners by -0.35 to +0.3%.

**Implant spacing.** After the segments were shortened, KLayout's psdm.1 (0.38 um) failed
between the resistor and a tap strip. The resistor band was centred again.

**Phase trim on the extraction.** The 3 x 3 um trim capacitors that nulled the schematic's phase
(-0.17 to +0.29 deg) left the extracted cell at +0.47 deg at ss_cold (row gm_cell_phase,
+-0.5 deg): the drawn source wiring adds lead. The trim is now 2 x 2 um, and the extracted cell
reads -0.20 (ff_cold) to +0.18 deg (ss_cold).
