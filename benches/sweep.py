# Bank sweep

import csv
import os
import sys

from colpitts import testbench
from colpitts.measure import MeasurementError
from colpitts.spice import SimulationError

VOLTS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4)
STOP = 100e-9
TABLE = "sweep.csv"


def codes():
    """One bank code where signoff sweeps it as a parameter, else all sixteen."""
    given = os.environ.get("SIGNOFF_CODE")
    return [int(float(given))] if given else list(range(16))


def label(volts):
    return f"{volts:.1f}".replace(".", "v")


def main():
    corner = testbench.corner()
    rows = []
    failed = 0
    for code in codes():
        for volts in VOLTS:
            print(f"sweep: {corner} code {code} at {volts} V", flush=True)
            try:
                result = testbench.oscillate(f"code{code}_{label(volts)}", vtune=volts, code=code, stop=STOP)
            except (SimulationError, MeasurementError) as error:
                print(f"sweep: {corner} code {code} at {volts} V failed: {error}", flush=True)
                failed += 1
                continue
            rows.append({"corner": corner, "code": code, "vtune_v": volts,
                         "f_ghz": f"{result['f_hz'] / 1e9:.5f}", "swing_v": f"{result['vdiff_pk_v']:.4f}"})
            print(f"f_code{code}_{label(volts)}_ghz = {result['f_hz'] / 1e9:.5f}")
            print(f"swing_code{code}_{label(volts)}_v = {result['vdiff_pk_v']:.4f}")

    # Keep a table beside the run for the datasheet's curves
    folder = testbench.run_folder("")
    folder.mkdir(parents=True, exist_ok=True)
    with (folder / TABLE).open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=["corner", "code", "vtune_v", "f_ghz", "swing_v"])
        writer.writeheader()
        writer.writerows(rows)
    print(f"sweep: wrote {folder / TABLE}")
    if failed:
        print(f"sweep: {failed} runs failed", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
