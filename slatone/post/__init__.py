# ----------------------------------------------------------------------------
# __init__.py  post scripts of the signoff benches
# ----------------------------------------------------------------------------

import os
import sys

from slatone.measure import MeasureError


def report(script, figures):
    """Figures of the run folder in $SIGNOFF_DIR, printed only once all exist."""
    run_dir = os.environ.get("SIGNOFF_DIR")
    try:
        if not run_dir:
            raise MeasureError("SIGNOFF_DIR is not set")
        values, notes = figures(run_dir)
    except MeasureError as error:
        sys.exit(f"slatone.post.{script}: {error}")

    for note in notes:
        print(f"slatone.post.{script}: {note}", file=sys.stderr)
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
