# Full bank sweep

import csv
import sys
from pathlib import Path

from colpitts import testbench
from colpitts.measure import MeasurementError
from colpitts.spice import SimulationError

VOLTS = (0.2, 0.8, 1.4)
STOP = 100e-9


def main(corner, output):
    rows = []
    for code in range(16):
        row = {"corner": corner, "code": code}
        for volts in VOLTS:
            print(f"sweep: {corner} code {code} at {volts} V", flush=True)
            try:
                result = testbench.oscillate(f"code{code}_{volts}", vtune=volts, code=code, stop=STOP)
                row[f"f_{volts}v_ghz"] = f"{result['f_hz'] / 1e9:.5f}"
                row[f"swing_{volts}v_v"] = f"{result['vdiff_pk_v']:.4f}"
            except (SimulationError, MeasurementError) as error:
                print(f"sweep: {corner} code {code} at {volts} V failed: {error}", flush=True)
                row[f"f_{volts}v_ghz"] = "failed"
                row[f"swing_{volts}v_v"] = "failed"
        rows.append(row)
    output.parent.mkdir(parents=True, exist_ok=True)
    with output.open("w", newline="") as handle:
        writer = csv.DictWriter(handle, fieldnames=list(rows[0]))
        writer.writeheader()
        writer.writerows(rows)
    print(f"sweep: wrote {output}")
    failed = sum(value == "failed" for row in rows for value in row.values())
    if failed:
        print(f"sweep: {failed} figures failed")
        sys.exit(1)


if __name__ == "__main__":
    corner = sys.argv[1] if len(sys.argv) > 1 else "tt"
    main(corner, Path(sys.argv[2]) if len(sys.argv) > 2 else Path(f"build/sweep/{corner}.csv"))
