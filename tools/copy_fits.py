#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# copy_fits.py  keep a model bench's fits as a test case
# ----------------------------------------------------------------------------
import json
import sys
from pathlib import Path


def main(run, output):
    found = sorted(Path(run).glob("spec/model/*/fits/fits.json"))
    if len(found) != 1:
        raise SystemExit(f"{run}: expected one fits.json of the model bench, found {len(found)}")
    fits = json.loads(found[0].read_text())
    corner = found[0].parts[-3]
    fits["generated"] = (f"written by tools/copy_fits.py from the model bench's fits at {corner} "
                         f"(make fits, which runs signoff sim signoff/boxtick.toml model --corner {corner})")
    Path(output).write_text(json.dumps(fits, indent=1) + "\n")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: copy_fits.py RUN_FOLDER OUTPUT.json")
    main(sys.argv[1], sys.argv[2])
