# cmfb_amp: drawing

Each item below failed while cmfb_amp was drawn in layout/cmfb_amp.tcl (Magic DRC and KLayout
DRC, netgen LVS through `signoff run signoff/core.toml --only drc,lvs`).

**MIM spacing.** The CM wire on metal 3 joined the sense capacitors' bottom plates next to their
edge, and the SP and SN pads were within 1.2 um of a plate (capm.2b, capm.11). The plates moved
up, and CM now joins them only between their inner sides, through a metal 3 bar under them.

**Guard ring corners.** Asking the kit's MOSFET generator for ring contacts on the left and the
bottom side of the same ring overlaps the contacts at the corner (ct.2, mcon.2, m1.1). Only the
bottom side has contacts, and the VSS ties run to the bottom bars.

**Shared ring sides.** Side contacts on the three diode rows, which share their ring sides, left
metal 1 slivers (m1.2). The side contacts were dropped, and one metal 1 strap joins the rows'
VDD bars.

**Track notch.** Adjacent via1 and via2 pads on one track left a notch (m2.2). The tracks are
drawn 0.38 um wide.

**Sense segments.** For a side-by-side array, each sense resistor is 20 strips of 50 um instead
of 4 of 250 um, with a dummy strip at each end of the array. The 16 extra contact heads add about
19 kOhm to each 1.1 MOhm side (the kit's 590 Ohm a head). The block bench cmfb_node at tt (schematic) moved from 81.63 to 81.71 deg.
