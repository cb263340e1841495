from .channel import (DLL_UNITS, LATCHES, NONE, OVERFLOW, PERIOD_PS, TDC_UNITS, DelayTable, Line, Record,
                      at_control, bin_edges, bin_widths, decode, lock, periods, taps_ps, threshold_noise)
from .density import (DRAWN_LINES, Density, TruncatedRecord, agreement_pct, code_density, dnl_inl, drawn_dnl,
                      histogram, hit_counts, whole_bin_dnl, worst)
