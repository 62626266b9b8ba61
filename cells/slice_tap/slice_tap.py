# ============================================================================
# slice_tap.py              layout of the tap and endcap slice
# ============================================================================

from hvslice.slice import Slice, output_path

Slice("slice_tap", sites=1).write(output_path("build/gds/slice_tap.gds"))
