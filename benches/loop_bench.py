import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from aborot.loopbench import BenchError, main  # noqa: E402
from aborot.measure import MeasureError  # noqa: E402

if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, MeasureError) as error:
        print(f"loop bench: {error}", file=sys.stderr)
        sys.exit(1)
