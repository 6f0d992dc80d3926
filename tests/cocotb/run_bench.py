# ----------------------------------------------------------------------------
# run_bench.py  build and run the cocotb cases in Icarus
# ----------------------------------------------------------------------------
import argparse
import os
import sys
from pathlib import Path

from cocotb_tools.runner import get_runner

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("folder")
    parser.add_argument("--filter", default=None)
    options = parser.parse_args()
    folder = Path(options.folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    sources = sorted((ROOT / "rtl").glob("*.sv"))
    runner = get_runner("icarus")
    runner.build(sources=sources, hdl_toplevel="boxtick_top", build_dir=folder / "build", build_args=["-g2012"],
                 timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    environment = {"LOGIC_RESULTS": str(folder / "results.jsonl"),
                   "PYTHONPATH": os.pathsep.join([str(HERE), str(ROOT), os.environ.get("PYTHONPATH", "")])}
    runner.test(test_module="test_boxtick", hdl_toplevel="boxtick_top", build_dir=folder / "build",
                test_dir=folder, results_xml=str(folder / "results.xml"), extra_env=environment,
                test_filter=options.filter, log_file=folder / "test.log", timescale=("1ps", "1ps"))
    return 0


if __name__ == "__main__":
    sys.exit(main())
