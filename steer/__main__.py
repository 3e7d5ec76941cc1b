import argparse
import os
import sys

from . import detector, model_bench
from .benches import BENCHES, measure
from .records import RecordError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m steer")
    parser.add_argument("bench", choices=sorted([*BENCHES, "model", "detector"]))
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    arguments = parser.parse_args(argv)

    try:
        if arguments.bench == "model":
            figures = model_bench.run(arguments.dir)
        elif arguments.bench == "detector":
            figures = detector.run(arguments.dir)
        else:
            figures = measure(arguments.bench, arguments.dir)
    except RecordError as error:
        print(f"error: {arguments.bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
