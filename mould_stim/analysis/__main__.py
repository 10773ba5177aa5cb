# ----------------------------------------------------------------------------
# analysis/__main__.py    DNL and noise checks of a sign-off build
# ----------------------------------------------------------------------------

import argparse
import sys

from . import AnalysisError, linearity, noise

# corners x samples, and corners
RUNS = {"dnl": 5 * 40, "noise": 5}


def check_dnl(root, name, runs):
    summary = linearity.config(root, name, runs)
    for folder, found in summary["checked"]:
        print(f"{folder.name}: dnl {found['dnl_max_lsb']:.4f} / {found['dnl_min_lsb']:.4f} LSB, "
              f"inl {found['inl_max_lsb']:.4f} / {found['inl_min_lsb']:.4f} LSB")
    worst = {figure: value for figure, (value, _) in summary["worst"].items()}
    print(f"dnl {name}: {summary['runs']} runs agree with report.json: "
          f"dnl {worst['dnl_max_lsb']:.3g} / {worst['dnl_min_lsb']:.3g} LSB, "
          f"inl {worst['inl_max_lsb']:.3g} / {worst['inl_min_lsb']:.3g} LSB")


def check_noise(root, name, runs):
    summary = noise.config(root, name, runs)
    for found in summary["checked"]:
        device, power = found["largest"][0]
        print(f"{found['folder'].name}: {found['irms_na']:.4g} nA, largest "
              f"{device} at {100 * power / found['total_a2']:.1f} %")
    irms_na, folder = summary["worst"]
    print(f"noise {name}: {summary['runs']} runs agree with their logs: "
          f"{irms_na:.4g} nA at worst, at {folder.name}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mould_stim.analysis")
    parser.add_argument("check", choices=["dnl", "noise"])
    parser.add_argument("name", help="sign-off configuration, e.g. stim_sky130")
    parser.add_argument("--runs", type=int,
                        help="run folders expected (default: 200 for dnl, 5 for noise)")
    parser.add_argument("--root", default=".", help="project folder holding build/signoff")
    args = parser.parse_args(argv)
    runs = RUNS[args.check] if args.runs is None else args.runs
    try:
        if args.check == "dnl":
            check_dnl(args.root, args.name, runs)
        else:
            check_noise(args.root, args.name, runs)
    except AnalysisError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
