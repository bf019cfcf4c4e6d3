"""Model bench: the block figures at the corner, then the loop model in time with them."""

import os
import sys

from lahmon import blocks, loop, wrdata
from lahmon.density import MeasureError


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise blocks.BlockError("SIGNOFF_DIR is not set")

    # BLOCKS AT THE CORNER
    timings = {}
    figures = blocks.measure(folder, timings)
    blocks.report(figures)

    # LOOP IN TIME
    # The same check as `python3 -m lahmon.loop` applies to blocks.json
    checked = loop.check(figures)
    result = loop.measure(checked)
    result["step_error_v"] = loop.step_error(checked)
    loop.report(result)
    print(f"note: the loop ran {loop.CLOCKS} clocks after {loop.SETTLE}, signal bin {loop.SIGNAL_BIN}, "
          f"{len(loop.REALIZATIONS)} records averaged")


if __name__ == "__main__":
    try:
        main()
    except (blocks.BlockError, loop.BlocksError, MeasureError, wrdata.WrdataError, OSError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
