#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# copy_fits.py  keep a model bench's fits as a test case
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path


def main(run, output, corner="*", source=None):
    found = sorted(Path(run).glob(f"spec/model/{corner}/fits/fits.json"))
    if len(found) != 1:
        raise SystemExit(f"{run}: expected one fits.json of the model bench, found {len(found)}")
    fits = json.loads(found[0].read_text())
    corner = found[0].parts[-3]
    source = source or f"make fits, which runs signoff sim signoff/boxtick.toml model --corner {corner}"
    fits["generated"] = f"written by tools/copy_fits.py from the model bench's fits at {corner} ({source})"
    Path(output).write_text(json.dumps(fits, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) not in (3, 5):
        raise SystemExit("usage: copy_fits.py RUN_FOLDER OUTPUT.json [CORNER SOURCE]")
    main(*sys.argv[1:])
