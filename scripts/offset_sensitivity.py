#!/usr/bin/env python3
"""Share of each device in the first integrator's offset, chopped and unchopped, from threshold sensitivities."""
import argparse
import math
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "offset_sensitivity"

NFET = "msky130_fd_pr__nfet_01v8"
PFET = "msky130_fd_pr__pfet_01v8"
LVT = "msky130_fd_pr__nfet_01v8_lvt"
CAP = "c1"

# kit matching constants from models_global.spice, in mV um (fraction um for the MIM capacitor)
MATCHING = {NFET: 3.356, PFET: 5.856, LVT: 5.456, CAP: 4.7e-3}
MIM_DW = 0.15
UNIT_CAP = 2e-15 * (11.03 + MIM_DW) ** 2

# name, positive-side instance, its partner, element, w, l, mult, units on a side
DEVICES = [
    ("minp", "xdut.xota.xminp", "xdut.xota.xminn", PFET, 200, 0.75, 1, 1),
    ("msinkp", "xdut.xota.xmsinkp", "xdut.xota.xmsinkn", NFET, 6, 8, 7, 1),
    ("mloadp", "xdut.xota.xmloadp", "xdut.xota.xmloadn", PFET, 8, 2, 5, 1),
    ("mpcascp", "xdut.xota.xmpcascp", "xdut.xota.xmpcascn", PFET, 60, 0.5, 1, 1),
    ("mcascp", "xdut.xota.xmcascp", "xdut.xota.xmcascn", NFET, 20, 0.5, 1, 1),
    ("mcmp", "xdut.xota.xmcmp", "xdut.xota.xmcmn", PFET, 10, 1, 1, 1),
    ("mchinps", "xdut.xota.xmchinps", "xdut.xota.xmchinns", NFET, 6, 0.2, 1, 1),
    ("mchinpx", "xdut.xota.xmchinpx", "xdut.xota.xmchinnx", NFET, 6, 0.2, 1, 1),
    ("mchfps", "xdut.xota.xmchfps", "xdut.xota.xmchfns", NFET, 6, 0.2, 1, 1),
    ("mchfpx", "xdut.xota.xmchfpx", "xdut.xota.xmchfnx", NFET, 6, 0.2, 1, 1),
    ("s1p", "xdut.xs1p", "xdut.xs1n", LVT, 32, 0.2, 1, 1),
    ("ms2p", "xdut.xms2p", "xdut.xms2n", NFET, 5.33, 0.2, 1, 1),
    ("mholdp", "xdut.xmholdp", "xdut.xmholdn", NFET, 2.67, 0.2, 1, 1),
    ("mholdcapp", "xdut.xmholdcapp", "xdut.xmholdcapn", PFET, 140, 10, 1, 1),
    ("mtestp", "xdut.xmtestp", "xdut.xmtestn", NFET, 2.67, 0.2, 1, 1),
    ("mrefnp", "xdut.xmrefnp", "xdut.xmrefnn", NFET, 5.33, 0.2, 1, 1),
    ("refppsw", "xdut.xrefpp.xmsw", "xdut.xrefpn.xmsw", NFET, 5.33, 0.2, 1, 1),
    ("refppbotin", "xdut.xrefpp.xmbotin", "xdut.xrefpn.xmbotin", NFET, 2.67, 0.2, 1, 1),
    ("refpppkick", "xdut.xrefpp.xmpkick", "xdut.xrefpn.xmpkick", NFET, 0.42, 0.15, 1, 1),
    ("refppphold", "xdut.xrefpp.xmphold", "xdut.xrefpn.xmphold", NFET, 0.42, 0.15, 1, 1),
    ("refpptopgate", "xdut.xrefpp.xmtopgate", "xdut.xrefpn.xmtopgate", PFET, 2, 0.15, 1, 1),
    ("refppinvn", "xdut.xrefpp.xminvn", "xdut.xrefpn.xminvn", NFET, 0.42, 0.15, 1, 1),
    ("msump", "xdut.xmsump", "xdut.xmsumn", NFET, 5.33, 0.2, 1, 1),
    ("drvpstarve", "xdut.xdriverp.xmstarve", "xdut.xdrivern.xmstarve", NFET, 2, 1, 1, 1),
    ("drvpsense", "xdut.xdriverp.xmsense", "xdut.xdrivern.xmsense", NFET, 6, 0.2, 1, 1),
    ("drvpdown", "xdut.xdriverp.xmdown", "xdut.xdrivern.xmdown", NFET, 2.67, 0.2, 1, 1),
    ("drvppull", "xdut.xdriverp.xmpull", "xdut.xdrivern.xmpull", NFET, 5.33, 0.2, 1, 1),
    ("drvpup", "xdut.xdriverp.xmup", "xdut.xdrivern.xmup", PFET, 4, 0.15, 1, 1),
    ("drvpinvn", "xdut.xdriverp.xminvn", "xdut.xdrivern.xminvn", NFET, 0.42, 0.15, 1, 1),
    ("drvpinvp", "xdut.xdriverp.xminvp", "xdut.xdrivern.xminvp", PFET, 0.84, 0.15, 1, 1),
    ("drvpandna", "xdut.xdriverp.xmandna", "xdut.xdrivern.xmandna", NFET, 0.42, 0.15, 1, 1),
    ("drvpandnb", "xdut.xdriverp.xmandnb", "xdut.xdrivern.xmandnb", NFET, 0.42, 0.15, 1, 1),
    ("drvpandpa", "xdut.xdriverp.xmandpa", "xdut.xdrivern.xmandpa", PFET, 0.42, 0.15, 1, 1),
    ("drvpandpb", "xdut.xdriverp.xmandpb", "xdut.xdrivern.xmandpb", PFET, 0.42, 0.15, 1, 1),
    ("drvpdonen", "xdut.xdriverp.xmdonen", "xdut.xdrivern.xmdonen", NFET, 1.12, 0.2, 1, 1),
    ("drvpdonep", "xdut.xdriverp.xmdonep", "xdut.xdrivern.xmdonep", PFET, 1.68, 0.15, 1, 1),
    ("drvpsenseup", "xdut.xdriverp.xmsenseup", "xdut.xdrivern.xmsenseup", PFET, 0.42, 8, 1, 1),
    ("cmfbmcmrefp", "xdut.xcmfb.xmcmrefp", "xdut.xcmfb.xmcmrefn", NFET, 0.42, 0.15, 1, 1),
    ("cmfbmcmfbp", "xdut.xcmfb.xmcmfbp", "xdut.xcmfb.xmcmfbn", NFET, 0.42, 0.15, 1, 1),
    ("cmfboutpsw", "xdut.xcmfb.xoutp.xmsw", "xdut.xcmfb.xoutn.xmsw", NFET, 5.33, 0.2, 1, 1),
    ("cmfbvocmpsw", "xdut.xcmfb.xvocmp.xmsw", "xdut.xcmfb.xvocmn.xmsw", NFET, 5.33, 0.2, 1, 1),
    ("cs1p1", "xdut.xcs1p1", "xdut.xcs1n1", CAP, 11.03, 11.03, 1, 4),
    ("cint1p1", "xdut.xcint1p1", "xdut.xcint1n1", CAP, 11.03, 11.03, 1, 16),
    ("cmfbcsensep", "xdut.xcmfb.xcsensep", "xdut.xcmfb.xcsensen", CAP, 11.03, 11.03, 1, 1),
    ("cmfbcrefreshp", "xdut.xcmfb.xcrefreshp", "xdut.xcmfb.xcrefreshn", CAP, 11.03, 11.03, 1, 1),
]
BY_NAME = {entry[0]: entry for entry in DEVICES}
OTA1 = [entry[0] for entry in DEVICES if entry[1].startswith("xdut.xota.")]

DECKS = {"offset": "benches/offset.sp", "offset_chop": "benches/offset_chop.sp"}
POSTS = {"offset": "python3 benches/offset.py", "offset_chop": "python3 benches/offset.py --chop"}
FIGURES = {"offset": "offset_mv", "offset_chop": "offset_chop_mv"}


def sigma(name):
    """Kit mismatch of one instance: threshold sigma in mV, or a MIM unit's relative sigma in percent."""
    _, _, _, element, w, l, mult, _ = BY_NAME[name]
    if element == CAP:
        return 100 * MATCHING[CAP] / math.sqrt((w + MIM_DW) * (l + MIM_DW) * mult)
    value = MATCHING[element] / math.sqrt(w * l * mult)
    if element == NFET:
        # the plain nfet scales its whole threshold shift, draw included, by these geometry terms
        value *= (0.008 * 8 / l + 0.992) * (0.035 * 7 / w + 0.965) * (0.001 * 56 / (w * l) + 0.999)
    return value


def unit_paths(name, side):
    """Instance paths of every unit on one side (the MIM arrays are separate instances)."""
    _, positive, negative, _, _, _, _, units = BY_NAME[name]
    path = positive if side == "p" else negative
    if units == 1:
        return [path]
    stem = path[:-1]
    return [f"{stem}{unit}" for unit in range(1, units + 1)]


def probe(name, path):
    element = BY_NAME[name][3]
    if element == CAP:
        return f"@c.{path}.{CAP}[capacitance]"
    return f"@m.{path}.{element}[delvto]"


def tag(deck, name, shift):
    """Bench name of one run. The shift is in mV, or in percent of one unit for a capacitor."""
    if name is None:
        return f"{deck}_nominal"
    unit = "pct" if BY_NAME[name][3] == CAP else "mv"
    sign = "m" if shift < 0 else "p"
    return f"{deck}_{name}_{sign}{abs(shift):g}{unit}".replace(".", "_")


def shifted_deck(deck, name, shift):
    """The deck's text with one device shifted after its reset."""
    text = (ROOT / DECKS[deck]).read_text()
    if name is None:
        return text
    target = probe(name, BY_NAME[name][1])
    if BY_NAME[name][3] == CAP:
        change = f"$&base * {1 + shift / 100:.6g}"
    else:
        change = f"$&base + {shift * 1e-3:.6g}"
    lines = [f"let base = {target}", f"alter {target} = {change}", f"print {target}"]
    # reset undoes every alter, so the shift goes in after it
    changed, count = re.subn(r"^reset$", "reset\n" + "\n".join(lines), text, count=1, flags=re.M)
    if count != 1:
        raise ValueError(f"{DECKS[deck]} has no reset line to follow")
    return changed


def draws_deck():
    """The offset deck's circuit, printing every candidate's draw on both sides at its operating point."""
    text = (ROOT / DECKS["offset"]).read_text().split(".control")[0]
    text = re.sub(r"^First integrator.*$", "First integrator: mismatch draws of the offset candidates", text,
                  count=1, flags=re.M)
    lines = ["op"]
    for name in BY_NAME:
        for side in "pn":
            for unit, path in enumerate(unit_paths(name, side), 1):
                label = f"draw_{name}_{side}{unit}"
                lines += [f"let {label} = {probe(name, path)}", f"print {label}"]
    return text + ".control\n" + "\n".join(lines) + "\n.endc\n.end\n"


def write_config(benches):
    """Private copy of the configuration with one bench for each deck, for this invocation alone."""
    BUILD.mkdir(parents=True, exist_ok=True)
    text = (ROOT / "signoff" / "modulator.toml").read_text()
    for name, deck_text, post in benches:
        deck = BUILD / f"{name}.sp"
        deck.write_text(deck_text)
        text += f'\n[[bench]]\nname = "{name}"\ndeck = "{deck.relative_to(ROOT)}"\n'
        text += (f'post = "{post}"\n' if post else "") + "minutes = 20\n"
    config = BUILD / f"config_{os.getpid()}.toml"
    config.write_text(text)
    return config


def simulate(config, name, out, extra=()):
    start = time.time()
    result = subprocess.run(["signoff", "sim", str(config), name, "--corner", "tt", "--schematic", "--out", str(out),
                             *extra], cwd=ROOT, capture_output=True, text=True)
    return result.stdout, (time.time() - start) / 60


def iterations(log):
    found = re.findall(r"Total iterations = (\d+)", Path(log).read_text()) if Path(log).exists() else []
    return int(found[-1]) if found else None


def run(args):
    jobs = []
    for deck in args.decks:
        if args.nominal:
            jobs.append((deck, None, 0.0))
        for name in args.devices or list(BY_NAME):
            capacitor = BY_NAME[name][3] == CAP
            jobs.append((deck, name, args.cap_shift if capacitor else args.shift))
    config = write_config([(tag(*job), shifted_deck(*job), POSTS[job[0]]) for job in jobs])

    def one(job):
        name = tag(*job)
        out = Path(args.runs) / name
        stdout, minutes = simulate(config, name, out)
        match = re.search(FIGURES[job[0]] + r"=(-?[\d.]+)", stdout)
        value = float(match.group(1)) if match else None
        return job, value, iterations(out / "spec" / name / "tt" / "run.log"), minutes, stdout

    with ThreadPoolExecutor(args.jobs) as pool, open(args.results, "a") as results:
        for (deck, name, shift), value, count, minutes, stdout in pool.map(one, jobs):
            row = f"{deck}\t{name or 'nominal'}\t{shift:g}\t{value}\t{count}\t{minutes:.2f}"
            print(row if value is not None else row + "\t" + stdout.strip()[:200], flush=True)
            results.write(row + "\n")
    config.unlink()


def draws(args):
    config = write_config([("offset_draws", draws_deck(), None)])
    stdout, minutes = simulate(config, "offset_draws", args.out, ["--samples", str(args.samples), "-j", str(args.jobs)])
    config.unlink()
    print(stdout.strip())
    print(f"{args.samples} samples in {minutes:.1f} minutes, in {args.out}")


def load_results(paths):
    """{(deck, name): {shift: value}} from the run tables, the nominal under the name 'nominal'."""
    table = {}
    for path in paths:
        for line in Path(path).read_text().splitlines():
            deck, name, shift, value, *_ = line.split("\t")
            if value != "None":
                table.setdefault((deck, name), {})[float(shift)] = float(value)
    return table


def sensitivity(table, deck, name):
    """mV of offset per mV of threshold (or per percent of one unit), central where both signs ran."""
    runs = table.get((deck, name))
    nominal = table.get((deck, "nominal"), {}).get(0.0)
    if not runs:
        return None
    positive = [shift for shift in runs if shift > 0]
    negative = [shift for shift in runs if shift < 0]
    if positive and negative:
        high, low = max(positive), min(negative)
        return (runs[high] - runs[low]) / (high - low)
    if nominal is None:
        return None
    shift = max(runs, key=abs)
    return (runs[shift] - nominal) / shift


def sample_draws(folder):
    """{sample: {label: value}} from the draws run, thresholds in mV and capacitors in percent."""
    samples = {}
    for log in Path(folder).glob("tt_sample_*/run.log"):
        values = {}
        for label, value in re.findall(r"^draw_(\w+) = (-?[\d.eE+-]+)", log.read_text(), flags=re.M):
            name = label.rsplit("_", 1)[0]
            if BY_NAME[name][3] == CAP:
                values[label] = 100 * (float(value) / UNIT_CAP - 1)
            else:
                values[label] = 1e3 * float(value)
        samples[int(log.parent.name.rsplit("_", 1)[1])] = values
    return samples


def measured(folder, figure):
    values = {}
    for post in Path(folder).glob("tt_sample_*/post.log"):
        match = re.search(figure + r" = (-?[\d.]+)", post.read_text())
        if match:
            values[int(post.parent.name.rsplit("_", 1)[1])] = float(match.group(1))
    return values


def contribution(draw, name, slope):
    """One device's part of a sample's offset, both sides, every unit."""
    total = 0.0
    for side, sign in (("p", 1), ("n", -1)):
        for unit in range(1, len(unit_paths(name, side)) + 1):
            total += sign * slope * draw[f"{name}_{side}{unit}"]
    return total


def three_sigma(values):
    values = np.asarray(values)
    return abs(values.mean()) + 3 * values.std(ddof=1), values.mean(), values.std(ddof=1)


def report(args):
    table = load_results(args.results)
    slopes = {deck: {name: sensitivity(table, deck, name) for name in BY_NAME} for deck in DECKS}

    print("| device | W/L (um) x m | sigma | S, chop_en low | S, chop_en high | share low (mV) | share high (mV) |")
    print("|---|---|---|---|---|---|---|")
    totals = dict.fromkeys(DECKS, 0.0)
    for name, path, _, element, w, l, mult, units in DEVICES:
        cells = []
        for deck in DECKS:
            slope = slopes[deck][name]
            share = None if slope is None else abs(slope) * sigma(name) * math.sqrt(2 * units)
            totals[deck] += (share or 0.0) ** 2
            cells.append("" if slope is None else f"{slope:+.4f}")
            cells.append("" if share is None else f"{share:.4f}")
        size = f"{w:g}/{l:g}" + (f" x {mult}" if mult > 1 else "") + (f", {units} units" if units > 1 else "")
        unit = "%" if element == CAP else "mV"
        print(f"| {path} | {size} | {sigma(name):.3g} {unit} | {cells[0]} | {cells[2]} | {cells[1]} | {cells[3]} |")
    print()
    for deck in DECKS:
        print(f"{deck}: root sum of squares of the shares {math.sqrt(totals[deck]):.4f} mV")

    if not args.draws:
        return
    samples = sample_draws(args.draws)
    for deck, folder in zip(DECKS, args.measured or []):
        truth = measured(folder, FIGURES[deck])
        order = sorted(index for index in truth if index in samples)
        real = np.array([truth[index] for index in order])
        nominal = table.get((deck, "nominal"), {}).get(0.0, 0.0)
        parts = {name: np.array([contribution(samples[index], name, slope) for index in order])
                 for name, slope in slopes[deck].items() if slope is not None}
        guess = nominal + sum(parts.values())
        error = real - guess
        print(f"\n{deck}, {len(order)} samples: measured {real.mean():+.4f} mean, {real.std(ddof=1):.4f} sigma, "
              f"predicted {guess.mean():+.4f} and {guess.std(ddof=1):.4f}, correlation "
              f"{np.corrcoef(real, guess)[0, 1]:.4f}, rms error {math.sqrt(np.mean(error ** 2)):.4f} mV")
        scenarios = [("as measured", [])]
        scenarios += [(", ".join(group.split(",")) + " ideal", group.split(",")) for group in args.without]
        for label, removed in scenarios:
            names = [name for group in removed for name in (OTA1 if group == "ota1" else [group])]
            left = real - sum((parts[name] for name in names if name in parts), np.zeros(len(order)))
            value, mean, spread = three_sigma(left)
            print(f"  {label}: |mean| + 3 sigma {value:.3f} mV (mean {mean:+.4f}, sigma {spread:.4f})")


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)

    runner = commands.add_parser("run", help="shift one device at a time and run both offset decks")
    runner.add_argument("--devices", nargs="*")
    runner.add_argument("--decks", nargs="*", default=list(DECKS), choices=list(DECKS))
    runner.add_argument("--shift", type=float, default=5.0,
                        help="threshold shift in mV, a negative one written as --shift=-5")
    runner.add_argument("--cap-shift", type=float, default=1.0, help="change of one capacitor unit in percent")
    runner.add_argument("--nominal", action="store_true", help="run the unshifted decks too")
    runner.add_argument("--jobs", type=int, default=3)
    runner.add_argument("--runs", required=True, help="folder for the run folders")
    runner.add_argument("--results", default=str(BUILD / "results.tsv"))

    sampler = commands.add_parser("draws", help="print every candidate's draw in each fixed-seed sample")
    sampler.add_argument("--samples", type=int, default=30)
    sampler.add_argument("--jobs", type=int, default=3)
    sampler.add_argument("--out", required=True)

    reporter = commands.add_parser("report", help="sensitivities, sigmas, shares and the per-sample check")
    reporter.add_argument("--results", nargs="+", default=[str(BUILD / "results.tsv")])
    reporter.add_argument("--draws", help="the draws run's bench folder (.../spec/offset_draws)")
    reporter.add_argument("--measured", nargs=2, metavar=("OFFSET", "OFFSET_CHOP"),
                          help="bench folders of 30-sample runs of both decks")
    reporter.add_argument("--without", nargs="*", default=[],
                          help="device groups taken out of the measured samples, names joined by commas "
                               "(ota1 stands for every device inside ota1)")

    args = parser.parse_args(argv[1:])
    {"run": run, "draws": draws, "report": report}[args.command](args)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
