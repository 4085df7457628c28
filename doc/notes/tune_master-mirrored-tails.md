# tune_master: a mirrored tail line put the replica 4% off the filter's cells

**Symptom.** With the master's gm_cell on its own VBNM line (two PMOS units on VBPM into two
NMOS unit diodes), the held node sat 47 mV below VCM_M at tt (operating point in the scratch copy), and during RESET the cell drove
common-mode current into the reset lines.

**Cause.** The PMOS units feeding VBNM work at Vsd = 1.13 V against 0.91 V in their reference
diodes, so VBNM's current is about 4% high. The tails then outweigh the loads, and the CMFB
loop, with one cell on its amplifier, cannot hold the common mode. The same 4% on the tails moves
gm by about 0.8%, which goes straight into the tuned corner.

**Fix.** The cell's tails sit on the filter's own VBN (gates only), so that its tail current is
the filter cells' own. VBPM is still the master's own, made from VBN exactly as bias_tree makes
VBP. VBNM now biases only the CMFB amplifier, the comparator and the references. The held node's
common mode is 0.6 mV from VMID at tt (bench tune_master_pm).
