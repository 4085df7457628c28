# bias_tree: VBN left floating in the first cut

**Symptom.** The first bias_tree bench run at tt reported `vbn = 0` and a supply current of
1.2 mA; ngspice warned "singular matrix: check node vbn", fell through gmin and source stepping
and took a transient operating point.

**Cause.** The unit diode was drawn with drain and gate on IBIAS, as if IBIAS and VBN were one
net. They are two pins of the subcircuit, and nothing inside joined them, so VBN (all the sink
gates of the bench load) had no DC path.

**Fix.** A short res_high_po (w=1 l=2, about 1 kOhm) from IBIAS to VBN, with the VBN decoupler
on the VBN side. No DC current flows in it (the line feeds gates only), so VBN equals the diode's
Vgs. The diode itself stays a plain diode: putting the resistor inside its gate-drain loop would
have made a second-order loop (diode drain capacitance against the 10-15 pF of the line) with
almost no phase margin. Bench bias_tree now reads vbn = 0.666 V at tt and a unit current of
9.84 uA in the lumped sinks at Vds = 0.5 V.
