# ============================================================================
# slice_fill.py             layout of the one-site filler slice
# ============================================================================

from hvslice.slice import Slice, output_path

Slice("slice_fill", sites=1).write(output_path("build/gds/slice_fill.gds"))
