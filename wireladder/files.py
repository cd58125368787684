# ============================================================================
# files.py  Whole-file writes by temporary name and rename
# ============================================================================

import sys

from .characterise.publish import publish


def write_atomically(path, text):
    return publish({path: text})[0]


def stage_entry(main, stage):
    """Runs a stage's command line, with one line for Ctrl-C in place of a traceback."""
    try:
        return main()
    except KeyboardInterrupt:
        print(f"{stage}: stopped by Ctrl-C; files finished before the stop are kept, and the next stage "
              f"refuses any whose sources changed", file=sys.stderr)
        return 130
