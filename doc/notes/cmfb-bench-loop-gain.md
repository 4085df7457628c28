# Bench cmfb: the loop gain could not be formed inside ngspice

**Symptom.** Middlebrook's loop gain needs the voltage-injection run's Tv and the
current-injection run's Ti at the same frequencies. Formed in the ngspice control language from
two ac plots (`let t = ... ac1.tv ...`), the result lost its frequency scale: `wrdata` wrote one
row, or rows whose x column was an index.

**Cause.** A vector taken from another plot has no scale in the current plot, and ngspice's
arithmetic then yields a scale-less vector.

**Fix.** The deck writes each run's raw vectors instead (lgv_*: the driver-side and load-side
voltages with the voltage injected; lgi_*: the load-side current with 1 A injected), and
vireo_meas.loop.middlebrook forms T in Python, where a test checks it against a driver and load of
known impedances (T = A Zl/(Zs + Zl)) and a swapped injection fails the margin's sign check.
