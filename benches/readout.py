"""One readout at the peak and one 2% above it, at typical"""

import sys

from chain import readings
from conversion import BenchError, Corner
from shuri import measure


def main():
    corner = Corner.from_environment()
    found = readings(corner, ("peak", "above"), feedthrough=False)
    peak, above = found["peak"], found["above"]
    print(f"peak_code = {peak.signed}")
    print(f"above_code = {above.signed}")
    print(f"contrast_db = {measure.contrast_db(peak.signed, above.signed, above.signed):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError) as error:
        print(f"readout: {error}", file=sys.stderr)
        sys.exit(1)
