"""vireo_meas: figures of the vireo-ladder benches from ngspice wrdata files.

Each module computes figures from arrays; io reads the files strictly; post is the command that
the benches' post scripts run (python3 -m vireo_meas.post BENCH). Nothing here judges a figure
against a limit: anything that cannot be measured raises MeasError.
"""

from .io import MeasError

__all__ = ["MeasError"]
