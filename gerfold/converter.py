"""INL and DNL of the behavioural 6-bit converter from the converter bench's transitions."""

import concurrent.futures
import math
import os
import re
from dataclasses import dataclass

from gerfold import benches, decompose, design, records, stress, tables

RUNS = "build/signoff/fold_slice/spec/converter"
VALUES = "build/signoff/fold_slice/spec/values.csv"
DESIGN = "designs/fold_slice.toml"
NETLIST = "build/extracted/fold_slice_oriented.spice"
BENCH = "build/benches/converter.sp"
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
AGREEMENT = 0.01         # LSB, the deck's INL and DNL against ours
CLOSING_MV = 0.25        # converter against the slice bench, one crossing
LIMIT_LSB = 0.5          # the stretch rows converter_inl and converter_dnl
TIMEOUT = 900            # s, one converter run; about 90 s at tt


class ConverterError(Exception):
    pass


# TRANSFER
def transfer(transitions, reflo, lsb, count):
    """(inl {level: LSB}, dnl {code: LSB}) of transitions {level: V} at levels 1 to count - 1.

    INL is absolute: each transition against REFLO + level LSB, with no end point or gain taken
    out. DNL of code c is the width from transition c to c + 1, less one LSB.
    """
    if not lsb > 0:
        raise ConverterError(f"an LSB of {lsb!r} V")
    levels = range(1, count)
    missing = [level for level in levels if level not in transitions]
    if missing:
        raise ConverterError("no transition at level " + ", ".join(str(level) for level in missing))
    for level in levels:
        value = transitions[level]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ConverterError(f"level {level}: transition {value!r}")
    backwards = [level for level in levels[1:] if transitions[level] <= transitions[level - 1]]
    if backwards:
        raise ConverterError("transitions out of order at level "
                             + ", ".join(str(level) for level in backwards))
    inl = {level: (transitions[level] - (reflo + level * lsb)) / lsb for level in levels}
    dnl = {code: (transitions[code + 1] - transitions[code]) / lsb - 1 for code in levels[:-1]}
    return inl, dnl


def worst(figures):
    """(key, value) of the largest magnitude; the first key wins a tie."""
    if not figures:
        raise ConverterError("no figures to take the worst of")
    key = max(figures, key=lambda name: abs(figures[name]))
    return key, figures[key]


# RUN LOG
NAME = re.compile(r"^(t_m\d\d|inl_m\d\d|dnl_c\d\d|inl_lsb|dnl_lsb)\b")
LINE = re.compile(r"^(\w+)\s*=\s*(\S+)$")


def read_log(path):
    """{name: value} of the transitions, INL and DNL that a converter run printed.

    ngspice prints a measure twice, once from meas and once from print; the print, with more
    digits, is kept.
    """
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConverterError(f"{path}: {error.strerror}") from None
    problems = decompose.errors(text)
    if problems:
        raise ConverterError(f"{path}: ngspice failed: {problems[0]}")
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not NAME.match(line):
            continue
        match = LINE.match(line)
        try:
            value = float(match.group(2)) if match else math.nan
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise ConverterError(f"{path}:{number}: can't read {line!r}")
        found[match.group(1)] = value
    if not any(name.startswith("t_m") for name in found):
        raise ConverterError(f"{path}: no transitions")
    return found


def transitions_of(figures):
    """{level: V} of the transitions found; the deck prints none where a search missed."""
    return {int(name[3:]): value for name, value in figures.items() if name.startswith("t_m")}


# SECOND CALCULATION
@dataclass
class Agreement:
    name: str
    deck: float
    ours: float

    @property
    def ok(self):
        return abs(self.deck - self.ours) <= AGREEMENT


def agreement(figures, reflo, lsb, count):
    """The deck's INL and DNL, figure by figure, against ours from the same transitions."""
    inl, dnl = transfer(transitions_of(figures), reflo, lsb, count)
    ours = {f"inl_m{level:02d}": value for level, value in inl.items()}
    ours.update({f"dnl_c{code:02d}": value for code, value in dnl.items()})
    ours["inl_lsb"] = abs(worst(inl)[1])
    ours["dnl_lsb"] = abs(worst(dnl)[1])
    missing = [name for name in ours if name not in figures]
    if missing:
        raise ConverterError("the deck printed no " + ", ".join(missing[:4])
                             + (" ..." if len(missing) > 4 else ""))
    return [Agreement(name, figures[name], value) for name, value in ours.items()]


# CLOSING CHAIN
def slice_levels(chosen, slice_pos):
    """{crossing of the slice bench: converter level} at one slice position."""
    found = {}
    for name, _, ideal in benches.crossings(chosen):
        level = (ideal + slice_pos * chosen.tap_step - chosen.reflo) / (chosen.tap_step / 2)
        if abs(level - round(level)) > 1e-6:
            raise ConverterError(f"crossing {name} lies off the converter's levels")
        found[name] = round(level)
    return found


def read_values(path):
    """{(row, where): value} of signoff's values.csv."""
    try:
        found = {(row, place): value for row, place, value, _, _ in records.values(path)}
    except records.RecordError as error:
        raise ConverterError(str(error)) from None
    if not found:
        raise ConverterError(f"{path}: no rows")
    return found


@dataclass
class Closing:
    corner: str
    slice_pos: int
    crossing: str
    level: int
    converter_mv: float
    slice_mv: float

    @property
    def difference(self):
        return self.converter_mv - self.slice_mv

    @property
    def ok(self):
        return abs(self.difference) <= CLOSING_MV


def closing(chosen, corner, transitions, values, positions=(0, 6)):
    """The converter's error at each crossing of the slice bench, beside the slice's own."""
    lsb = chosen.tap_step / 2
    found = []
    for slice_pos in positions:
        for name, level in slice_levels(chosen, slice_pos).items():
            key = (f"error_{name}", f"{corner} slice_pos={slice_pos}")
            if key not in values:
                raise ConverterError(f"signoff's values have no {key[0]} at {key[1]}")
            if level not in transitions:
                raise ConverterError(f"{corner}: no transition at level {level}")
            error = (transitions[level] - (chosen.reflo + level * lsb)) * 1000
            found.append(Closing(corner, slice_pos, name, level, error, values[key]))
    return found


# MISMATCH
def sample_deck(bench_text, netlist, seed, flat=True):
    """The converter bench at tt with the kit's mismatch on, drawn from one seed.

    On a flat extracted netlist the slices' inner nets are named xs0.xbias_pd, not xs0.xbias.pd.
    """
    lines = bench_text.rstrip("\n").split("\n")
    if len(lines) < 2 or lines[-1].strip().lower() != ".end":
        raise ConverterError("the converter bench is not a whole deck (no .end)")
    lines = stress.inner_names(lines, flat)
    corner = tables.Corner("tt", "tt", 27, "typical", "typical")
    header = [".param MC_MM_SWITCH=1" if line == ".param MC_MM_SWITCH=0" else line
              for line in tables.model_lines(corner)]
    if ".param MC_MM_SWITCH=1" not in header:
        raise ConverterError("the model header has no mismatch switch")
    header += [f".option seed={seed}", ".temp 27", ".param vdd=1.5",
               f'.include "{os.path.abspath(netlist)}"']
    return "\n".join([f"{lines[0]}, mismatch sample {seed}"] + header + lines[1:]) + "\n"


def run_sample(bench_text, netlist, seed, folder, chosen):
    """(seed, {level: V}) of one mismatch sample."""
    os.makedirs(folder, exist_ok=True)
    try:
        flat = stress.is_flat(stress.read_netlist(netlist, chosen.cell), chosen.cell)
    except stress.StressError as error:
        raise ConverterError(str(error)) from None
    text = sample_deck(bench_text, netlist, seed, flat)
    try:
        code, _ = stress.simulate(text, folder, f"sample {seed}", TIMEOUT)
    except stress.StressError as error:
        raise ConverterError(str(error)) from None
    if code != 0:
        raise ConverterError(f"sample {seed}: ngspice exited with {code}")
    return seed, transitions_of(read_log(os.path.join(folder, "run.log")))


def samples(bench, netlist, chosen, count, work, jobs):
    """[(seed, {level: V})] of count fixed-seed mismatch samples at tt."""
    try:
        with open(bench) as handle:
            bench_text = handle.read()
    except OSError as error:
        raise ConverterError(f"{bench}: {error.strerror}") from None
    if not os.path.isfile(netlist):
        raise ConverterError(f"{netlist}: no such file")
    with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
        futures = [pool.submit(run_sample, bench_text, netlist, seed,
                               os.path.join(work, f"sample_{seed}"), chosen)
                   for seed in range(1, count + 1)]
        return sorted(future.result() for future in futures)


@dataclass
class Sample:
    seed: int
    inl: tuple          # (level, LSB) of the largest magnitude
    dnl: tuple          # (code, LSB)

    @property
    def inside(self):
        return abs(self.inl[1]) <= LIMIT_LSB and abs(self.dnl[1]) <= LIMIT_LSB


def sample_summary(found, reflo, lsb, count, below=None):
    """Each sample's worst INL and DNL over the transitions up to level below (all by default),
    and, over the samples, the largest 3 sigma of one transition and the largest mean error plus
    3 sigma, both in mV as (level, value)."""
    below = count - 1 if below is None else below
    if len(found) < 2:
        raise ConverterError("fewer than two samples")
    summary = []
    for seed, transitions in found:
        inl, dnl = transfer(transitions, reflo, lsb, count)
        summary.append(Sample(seed, worst({level: inl[level] for level in range(1, below + 1)}),
                              worst({code: dnl[code] for code in range(1, below)})))
    spread, bound = {}, {}
    for level in range(1, below + 1):
        values = [transitions[level] for _, transitions in found]
        mean = sum(values) / len(values)
        sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
        spread[level] = 3000 * sigma
        bound[level] = 1000 * abs(mean - (reflo + level * lsb)) + 3000 * sigma
    return summary, worst(spread), worst(bound)


# COMMAND
def report(chosen, runs, values, corners, listed):
    """Lines of the report, and whether it fails."""
    lsb = chosen.tap_step / 2
    count = benches.levels(chosen)
    lines, failed, closings, rows = [], False, [], []
    lines.append(f"{'corner':<8} {'INL (LSB)':>9} {'at level':>8} {'DNL (LSB)':>9} {'at code':>7}  "
                 f"deck against ours")
    for corner in corners:
        figures = read_log(os.path.join(runs, corner, "run.log"))
        agreed = agreement(figures, chosen.reflo, lsb, count)
        inl, dnl = transfer(transitions_of(figures), chosen.reflo, lsb, count)
        level, inl_worst = worst(inl)
        code, dnl_worst = worst(dnl)
        far = max(agreed, key=lambda item: abs(item.deck - item.ours))
        verdict = "ok" if far.ok else "DIFFERS"
        failed |= not far.ok
        rows.append((corner, level, inl_worst, code, dnl_worst, abs(far.deck - far.ours)))
        lines.append(f"{corner:<8} {inl_worst:>+9.3f} {level:>8} {dnl_worst:>+9.3f} {code:>7}  "
                     f"{verdict}, at most {abs(far.deck - far.ours):.2g} LSB ({far.name})")
        closings += closing(chosen, corner, transitions_of(figures), values)
    lines += ["", f"{'corner':<8} {'slice_pos':>9} {'crossing':>8} {'level':>5} "
              f"{'converter':>9} {'slice':>7} {'diff (mV)':>9}"]
    closings.sort(key=lambda item: (corners.index(item.corner), item.slice_pos, item.level))
    for item in closings:
        mark = "ok" if item.ok else ("over, listed" if listed else "OVER")
        failed |= not item.ok and not listed
        lines.append(f"{item.corner:<8} {item.slice_pos:>9} {item.crossing:>8} {item.level:>5} "
                     f"{item.converter_mv:>+9.2f} {item.slice_mv:>+7.2f} "
                     f"{item.difference:>+9.2f}  {mark}")
    return lines, failed, closings, rows


def write_rst(path, rows, closings, provenance):
    """The INL, DNL and closing-chain tables for doc/converter.rst."""
    lines = [f".. Generated by {provenance}; do not edit.", "", ".. list-table::",
             "   :header-rows: 1", ""]
    header = ["corner", "INL (LSB)", "at level", "DNL (LSB)", "at code", "deck against ours (LSB)"]
    lines += ["   * - " + header[0]] + [f"     - {title}" for title in header[1:]]
    for corner, level, inl, code, dnl, far in rows:
        cells = [corner, f"{inl:+.3f}", str(level), f"{dnl:+.3f}", str(code), f"{far:.1g}"]
        lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    lines += ["", ".. list-table::", "   :header-rows: 1", ""]
    header = ["corner", "slice_pos", "crossing", "level", "converter (mV)", "slice bench (mV)",
              "difference (mV)"]
    lines += ["   * - " + header[0]] + [f"     - {title}" for title in header[1:]]
    ends = {(0, "a1"), (0, "i1"), (0, "b1"), (6, "a4"), (6, "i4"), (6, "b4")}
    for corner in dict.fromkeys(item.corner for item in closings):
        here = [item for item in closings if item.corner == corner]
        rest = max((item for item in here if (item.slice_pos, item.crossing) not in ends),
                   key=lambda item: abs(item.difference))
        shown = sorted((item for item in here if (item.slice_pos, item.crossing) in ends),
                       key=lambda item: item.level)
        for item in shown + [rest]:
            name = item.crossing if item in shown else f"{item.crossing}, largest of the others"
            cells = [corner, str(item.slice_pos), name, str(item.level), f"{item.converter_mv:+.2f}",
                     f"{item.slice_mv:+.2f}", f"{item.difference:+.2f}"]
            lines += ["   * - " + cells[0]] + [f"     - {cell}" for cell in cells[1:]]
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")


def command(args):
    chosen = design.load(args.design)
    if args.samples:
        found = samples(args.bench, args.netlist, chosen, args.samples, args.work, args.jobs)
        lsb, count = chosen.tap_step / 2, benches.levels(chosen)
        for below in (count - 1, args.below):
            summary, (level, spread), (where, bound) = sample_summary(found, chosen.reflo, lsb,
                                                                      count, below)
            inside = sum(1 for item in summary if item.inside)
            print(f"levels 1 to {below}:")
            for item in summary:
                print(f"  sample {item.seed:>3}: INL {item.inl[1]:+.3f} LSB at level {item.inl[0]}, "
                      f"DNL {item.dnl[1]:+.3f} LSB at code {item.dnl[0]}")
            inl = max(summary, key=lambda item: abs(item.inl[1]))
            dnl = max(summary, key=lambda item: abs(item.dnl[1]))
            print(f"  worst INL {inl.inl[1]:+.3f} LSB (sample {inl.seed}), worst DNL "
                  f"{dnl.dnl[1]:+.3f} LSB (sample {dnl.seed}); {inside} of {len(summary)} samples "
                  f"inside {LIMIT_LSB:g} LSB in both; 3 sigma of one transition at most "
                  f"{spread:.2f} mV (level {level}), mean error and 3 sigma at most {bound:.2f} mV "
                  f"(level {where})")
        return 0
    values = read_values(args.values)
    try:
        listed = "closing_chain" in records.pending(args.pending, "gerfold:")
    except records.RecordError as error:
        raise ConverterError(str(error)) from None
    lines, failed, closings, rows = report(chosen, args.runs, values, args.corners, listed)
    print("\n".join(lines))
    if args.rst:
        try:
            head, changed = records.commit()
        except records.RecordError as error:
            raise ConverterError(str(error)) from None
        where = head + (f" with {len(changed)} paths changed" if changed else "")
        write_rst(args.rst, rows, closings,
                  f"python3 -m gerfold converter --rst {args.rst} from the runs in {args.runs} "
                  f"at commit {where}")
    print(f"converter: {'FAIL' if failed else 'PASS'}")
    return 1 if failed else 0
