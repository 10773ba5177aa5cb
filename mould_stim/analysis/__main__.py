# ----------------------------------------------------------------------------
# analysis/__main__.py    checks of a sign-off build's bench runs
# ----------------------------------------------------------------------------

import argparse
import os
import sys
import tomllib
from pathlib import Path

from . import (AnalysisError, centroid, charge, linearity, mim, noise, opcheck, primitives,
               ring, shield, stress)

# corners x samples, corners, and corners x codes 1 and 31
RUNS = {"dnl": 5 * 40, "noise": 5, "charge": 5 * 2}
CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold")
MISSES = Path(__file__).with_name("misses.toml")


def listed(check, name, path=MISSES):
    """Texts of the listed misses of one check of a configuration."""
    try:
        entries = tomllib.loads(Path(path).read_text()).get("miss", [])
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise AnalysisError(f"{path}: {error}") from None
    texts = []
    for entry in entries:
        if not all(isinstance(entry.get(key), str) and entry[key]
                   for key in ("check", "config", "match", "reason")):
            raise AnalysisError(f"{path}: a miss needs check, config, match and reason")
        if entry["check"] == check and entry["config"] == name:
            texts.append(entry["match"])
    return texts


def check_dnl(root, name, runs, before=None):
    summary = linearity.config(root, name, runs)
    for folder, found in summary["checked"]:
        print(f"{folder.name}: dnl {found['dnl_max_lsb']:.4f} / {found['dnl_min_lsb']:.4f} LSB, "
              f"inl {found['inl_max_lsb']:.4f} / {found['inl_min_lsb']:.4f} LSB, "
              f"settled within {found['settle_lsb']:.2g} LSB")
    if before:
        change, folder, figure = linearity.against(summary["checked"], linearity.recorded(before))
        print(f"dnl {name}: every figure within {linearity.BEFORE:g} LSB of {before}, "
              f"largest change {change:.3g} LSB ({figure} at {folder})")
    worst = {figure: value for figure, (value, _) in summary["worst"].items()}
    print(f"dnl {name}: {summary['runs']} runs agree with report.json: "
          f"dnl {worst['dnl_max_lsb']:.3g} / {worst['dnl_min_lsb']:.3g} LSB, "
          f"inl {worst['inl_max_lsb']:.3g} / {worst['inl_min_lsb']:.3g} LSB")


def check_opcheck(root, name, corners):
    summary = opcheck.config(root, name, corners)
    for found in summary["checked"]:
        codes = ", ".join(f"code {code} {pair['lsb']:+.2g}"
                          for code, pair in found["codes"].items())
        print(f"{found['folder'].name}: held against fresh operating point (LSB): {codes}, "
              f"against fs {found['fs']['lsb']:+.2g}")
    corner, where, apart = summary["worst"]
    print(f"opcheck {name}: {len(summary['checked'])} corners agree within "
          f"{opcheck.AGREEMENT:g} LSB, worst {apart:+.3g} LSB at {corner} {where}")


def check_noise(root, name, runs, misses=MISSES):
    summary = noise.config(root, name, runs, listed("noise", name, misses))
    for found in summary["checked"]:
        device, power = found["largest"][0]
        print(f"{found['folder'].name}: {found['irms_na']:.4g} nA, largest "
              f"{device} at {100 * power / found['total_a2']:.1f} %, bottom switch at "
              f"{found['switch_ratio']:.3g} times 4kT gds")
    for folder, text in summary["missed"]:
        print(f"{folder.name}: listed miss: {text}")
    agreed = f"{len(summary['checked'])} of {summary['runs']} runs agree with their logs"
    if summary["worst"]:
        irms_na, folder = summary["worst"]
        agreed += f": {irms_na:.4g} nA at worst, at {folder.name}"
    print(f"noise {name}: {agreed}, {len(summary['missed'])} listed misses")


def check_charge(root, name, runs, corners):
    summary = charge.config(root, name, runs, corners)
    for found in summary["checked"]:
        print(f"{found['folder'].name}: anodic {found['q_anodic_pc']:.6g} pC, "
              f"net {found['q_net_fc']:.6g} fC, imbalance {found['imbalance_pct']:.4g} %, "
              f"log within {found['charge_off_fc']:.3g} of {found['charge_limit_fc']:.3g} fC "
              f"and {found['imbalance_off_pct']:.2g} of {charge.IMBALANCE:g} %")
    for found in summary["reruns"]:
        print(f"{found['folder'].name}: reltol {charge.compact(found['reltol'])} and "
              f"{charge.compact(found['tight_reltol'])}, maximum step "
              f"{charge.compact(found['max_step'])} and "
              f"{charge.compact(found['tight_max_step'])} s, net {found['q_net_fc']:.6g} and "
              f"{found['tight_q_net_fc']:.6g} fC, apart by {found['difference_fc']:+.3g} fC")
    print(f"charge {name}: {summary['runs']} runs agree with their logs, "
          f"{len(summary['reruns'])} reruns within {charge.AGREEMENT_FC:g} fC")


def check_stress(folder):
    if not folder:
        raise AnalysisError("no run folder given and SIGNOFF_DIR is not set")
    summary = stress.run(folder)
    counts = summary["devices"]
    print(f"stress: {counts['lv']} LV and {counts['hv']} HV devices in {folder}")
    for figure, label in stress.FIGURES.items():
        peak = summary["worst"][figure]
        print(f"{label} worst: {peak.device} {peak.pair} {peak.volts:.4g} V "
              f"at {1e6 * peak.time:.6g} us")
    for figure in stress.FIGURES:
        print(f"{figure} = {summary['worst'][figure].volts:.6g}")
    return summary


def array_cells(root, kit):
    """The array cells of a kit's primitive configuration, those named arr_."""
    config = Path(root) / "signoff" / f"prims_{kit}.toml"
    try:
        cells = tomllib.loads(config.read_text())["library"]["cells"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise AnalysisError(f"{config}: no [library] cells ({error})") from None
    arrays = [cell for cell in cells if isinstance(cell, str) and cell.startswith("arr_")]
    if not arrays:
        raise AnalysisError(f"{config}: no array cell (arr_) is listed")
    return arrays


def check_arrays(root, kit):
    """Centroid and ring checks of every array cell of a kit, from its built GDS and map."""
    folder = Path(root) / "build" / kit / "gds"
    for cell in array_cells(root, kit):
        gds, group_map = folder / f"{cell}.gds", folder / f"{cell}.map.json"
        found = centroid.check(gds, group_map)
        closed = ring.check(gds, group_map)
        errors = ", ".join(f"{group} ({float(x):+g}, {float(y):+g})"
                           for group, (x, y) in found.errors.items())
        print(f"{kit} {cell}: centroid error per group, dbu: {errors}; ring closed around "
              f"{closed['units']} units, {closed['dummies']} dummies each holding a device")
    print(f"arrays {kit}: every array's groups within {centroid.LIMIT} dbu of its centre, "
          f"one closed ring each")


def check_shield(root, kit):
    """Shield check of every built cell whose route file holds a shielded net."""
    folder = Path(root) / "build" / kit / "gds"
    checked, failed = 0, []
    for path in sorted(folder.glob("*.route.json")):
        cell = path.name.removesuffix(".route.json")
        try:
            route = shield.read_route(path)
            if not route.shielded():
                continue
            if route.cell != cell or route.kit.name != kit:
                raise AnalysisError(f"{path}: names cell {route.cell} of kit {route.kit.name}, "
                                    f"not {cell} of {kit}")
            found = shield.check(folder / f"{cell}.gds", path)
        except AnalysisError as error:
            failed.append(str(error))
            continue
        checked += 1
        print(f"{kit} {cell}: {found['sides']} sides of {found['segments']} segments of "
              f"{found['nets']} shielded net(s) covered one pitch away and tied at both ends")
    if failed:
        raise AnalysisError(f"{len(failed)} route file(s) of {kit} fail the shield check: "
                            + "; ".join(failed))
    if not checked:
        raise AnalysisError(f"{folder}: no route file with a shielded net")
    print(f"shield {kit}: {checked} cell(s), every shielded segment with a shield wire one "
          f"pitch away on both sides, tied at both ends")


def check_mim(root, kit):
    """One MiM group's bench capacitance against its plates' area and perimeter."""
    found = mim.config(root, kit)
    print(f"mim {kit}: group {mim.GROUP} of {mim.CELL} {found['measured_ff']:.5g} fF at "
          f"{mim.CORNER}, {found['hand_ff']:.5g} fF from {found['plates']} plates of "
          f"{found['area_um2']:.5g} um2 and {found['perimeter_um']:.5g} um, ratio "
          f"{found['ratio']:.4g}")


def check_primitives(root, kit):
    """The mirror's error against its gds, and the pair's offset sigma against Pelgrom."""
    name = f"prims_{kit}"
    slope = primitives.mirror_config(root, name)
    print(f"mirror {kit}: {slope['measured_pct']:.4g} % at {slope['step_v']:g} V above IN, "
          f"{slope['hand_pct']:.4g} % from gds {1e6 * slope['gds']:.4g} uS at "
          f"{1e6 * slope['iout']:.4g} uA, ratio {slope['ratio']:.3g}")
    offset = primitives.pair_config(root, name, kit)
    run, worst = offset["worst"]
    print(f"diffpair {kit}: offset sigma {offset['sigma_mv']:.4g} mV over "
          f"{offset['samples']} samples, {offset['predicted_mv']:.4g} mV from A_VT "
          f"{offset['avt_mv_um']:.4g} mV um, ratio {offset['ratio']:.3g}; worst "
          f"{worst:+.4g} mV at {run}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mould_stim.analysis")
    checks = parser.add_subparsers(dest="check", required=True)
    for check, about in (("dnl", "200 for dnl"), ("noise", "5 for noise"),
                         ("charge", "10 for charge")):
        sub = checks.add_parser(check)
        sub.add_argument("name", help="sign-off configuration, e.g. stim_sky130")
        sub.add_argument("--runs", type=int, help=f"run folders expected (default: {about})")
        sub.add_argument("--root", default=".", help="project folder holding build/signoff")
        if check == "dnl":
            sub.add_argument("--before", help="record of every run's figures to stay near")
        if check == "charge":
            sub.add_argument("--rerun-corners", default=",".join(CORNERS),
                             help="corners whose code-1 run is rerun tighter")
    sub = checks.add_parser("opcheck", help="held currents against fresh operating points")
    sub.add_argument("name", help="sign-off configuration, e.g. stim_sky130")
    sub.add_argument("--root", default=".", help="project folder holding build/signoff")
    sub.add_argument("--corners", default=",".join(CORNERS), help="corners of signoff sim")
    sub = checks.add_parser("dnl-table", help="CSV of every dnl sample run's figures")
    sub.add_argument("folder", help="the dnl bench's folder of sample runs")
    sub.add_argument("--runs", type=int, default=RUNS["dnl"], help="sample runs expected")
    sub = checks.add_parser("arrays", help="centroid and ring checks of the built arrays")
    sub.add_argument("kit", help="sky130 or sg13g2")
    sub.add_argument("--root", default=".", help="project folder holding build/KIT/gds")
    sub = checks.add_parser("shield", help="shield wires beside the built shielded nets")
    sub.add_argument("kit", help="sky130 or sg13g2")
    sub.add_argument("--root", default=".", help="project folder holding build/KIT/gds")
    sub = checks.add_parser("mim", help="a MiM group's capacitance against a hand value")
    sub.add_argument("kit", help="sky130 or sg13g2")
    sub.add_argument("--root", default=".", help="project folder holding build/")
    sub = checks.add_parser("primitives", help="mirror and pair benches against hand figures")
    sub.add_argument("kit", help="sky130 or sg13g2")
    sub.add_argument("--root", default=".", help="project folder holding build/signoff")
    sub = checks.add_parser("stress", help="post command of the stress bench")
    sub.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                     help="run folder (default: $SIGNOFF_DIR)")
    sub.add_argument("--drop-raw", action="store_true",
                     help="delete the run's raw file once its peaks are printed")
    args = parser.parse_args(argv)

    try:
        if args.check == "stress":
            check_stress(args.folder)
            # every node of every device over the whole round is hundreds of
            # megabytes a run; once the peaks are printed the raw file goes
            if args.drop_raw:
                (Path(args.folder) / stress.RAW).unlink()
            return 0
        if args.check == "opcheck":
            check_opcheck(args.root, args.name,
                          [corner.strip() for corner in args.corners.split(",") if corner.strip()])
            return 0
        if args.check == "arrays":
            check_arrays(args.root, args.kit)
            return 0
        if args.check == "shield":
            check_shield(args.root, args.kit)
            return 0
        if args.check == "primitives":
            check_primitives(args.root, args.kit)
            return 0
        if args.check == "mim":
            check_mim(args.root, args.kit)
            return 0
        if args.check == "dnl-table":
            print("\n".join(linearity.table(args.folder, args.runs)))
            return 0
        runs = RUNS[args.check] if args.runs is None else args.runs
        if args.check == "dnl":
            check_dnl(args.root, args.name, runs, args.before)
        elif args.check == "noise":
            check_noise(args.root, args.name, runs)
        else:
            corners = [corner for corner in args.rerun_corners.split(",") if corner.strip()]
            check_charge(args.root, args.name, runs, [corner.strip() for corner in corners])
    except AnalysisError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
