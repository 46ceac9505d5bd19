# Stand-in for the kit's run_lvs.py in the tap driver's tests
import argparse
import os
import shutil
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

parser = argparse.ArgumentParser()
for option in ("--layout", "--netlist", "--run_dir", "--topcell"):
    parser.add_argument(option, required=True)
args = parser.parse_args()
case = os.environ["FAKE_LVS_CASE"]
stem = Path(args.layout).stem
run_dir = Path(args.run_dir)
run_dir.mkdir(parents=True, exist_ok=True)
print(f"fake kit LVS: case {case}")

# Act out the case, exiting 0 as the kit's script does whatever the comparison found
if case == "crash":
    print("Traceback: KLayout LVS execution failed.")
    sys.exit(1)
elif case != "nothing":
    result, log = case.split("+")
    if result != "none":
        shutil.copy(HERE / f"{result}.lvsdb", run_dir / f"{stem}.lvsdb")
    if log != "none":
        shutil.copy(HERE / f"{log}.txt", run_dir / f"{stem}.log")
