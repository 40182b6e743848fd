from .fit import FitError, Trip, fit_flag, fit_scan
from .scan import Scan, ScanError, read_scan
from .steps import plan_steps

__all__ = ["FitError", "Scan", "ScanError", "Trip", "fit_flag", "fit_scan", "plan_steps", "read_scan"]
