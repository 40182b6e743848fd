import argparse
import sys

from .fit import FitError, fit_flag
from .scan import ScanError, read_scan
from .steps import plan_steps


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m tester", description="trip point and sigma of each flag from scan files of counts")
    parser.add_argument("files", nargs="*", metavar="FILE")
    parser.add_argument("--plan", nargs=3, type=float, metavar=("EXPECTED", "SPAN", "STEP"),
                        help="print the TVT - VCM steps of a run, one a line, instead of fitting files")
    parser.add_argument("--falling", action="store_true", help="with --plan, step TVT down")
    args = parser.parse_args(argv)

    if args.plan:
        try:
            levels = plan_steps(*args.plan, rising=not args.falling)
        except ValueError as error:
            print(f"tester: {error}", file=sys.stderr)
            return 1
        print("\n".join(f"{level:.9g}" for level in levels))
        return 0
    if not args.files:
        parser.error("give one or more scan files, or --plan")

    status = 0
    for path in args.files:
        try:
            scan = read_scan(path)
        except ScanError as error:
            print(f"tester: {error}", file=sys.stderr)
            status = 1
            continue
        print(f"== {path}", flush=True)
        for flag in range(scan.counts.shape[1]):
            try:
                trip = fit_flag(scan.tvt, scan.counts[:, flag], scan.conversions, f"{path}: flag {flag}")
            except FitError as error:
                print(f"tester: {error}", file=sys.stderr, flush=True)
                status = 1
                continue
            print(f"trip_flag{flag}_units = {trip.centre:.4f}")
            print(f"sigma_flag{flag}_units = {trip.sigma:.4f}", flush=True)
    return status


if __name__ == "__main__":
    sys.exit(main())
