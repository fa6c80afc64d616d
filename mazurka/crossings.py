# ==============================================================================
# crossings.py  block benches at the crossed corners
# ==============================================================================
"""Each block's shortest bench at the crossed corners, judged against its rows."""

import argparse
import concurrent.futures
import dataclasses
import math
import os
import re
import subprocess
import sys
import time
import tomllib
from pathlib import Path

# ------------------------------------------------------------------------------
# Crossings and benches
# ------------------------------------------------------------------------------

ROOT   = Path(__file__).resolve().parent.parent
FOLDER = Path("build/crossings")
REPORT = Path("doc/crossings.rst")
RUNS   = 2                                     # signoff sim runs at a time, one ngspice thread each


@dataclasses.dataclass(frozen=True)
class Crossing:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str
    about: str
    benches: tuple = ()                        # only these benches, or every bench when empty

    def runs(self, case):
        return not self.benches or case.bench in self.benches


# ff_hot holds the highest supply and temperature together, where the pfets of
# the prescaler leak most; only its bench is run there.
CROSSINGS = (
    Crossing("ss_cold",          "ss", 1.71, -40, "high", "slow transistors and passives, cold"),
    Crossing("ff_hot_low",       "ff", 1.71, 125, "low",  "fast transistors and passives, hot, low supply"),
    Crossing("ss_low_passives",  "ss", 1.71, 125, "low",  "slow transistors, low passives"),
    Crossing("ff_high_passives", "ff", 1.89, -40, "high", "fast transistors, high passives"),
    Crossing("ff_hot",           "ff", 1.89, 125, "low",  "fast transistors and passives, hot, high supply", ("div16",)),
)


@dataclasses.dataclass(frozen=True)
class Case:
    blocks: str
    config: str                                # project configuration that holds the bench
    bench: str
    shown: tuple = ()                          # figures listed when the bench has no row


# Longest first, so that the two runs at a time finish close together.
CASES = (
    Case("bandbank, ldo, vrefdac, bias",      "ilcm", "bands"),
    Case("bbpd, edgesel, dff, accpulse",      "ilcm", "edges"),
    Case("polsense",                          "ilcm", "polsense"),
    Case("ring (injection switch)",           "ilcm", "injection"),
    Case("ring (slope control)",              "ilcm", "slope"),
    Case("acc",                               "ilcm", "acc"),
    Case("vcdl",                              "ilcm", "vcdl"),
    Case("ldo (ripple)",                      "ilcm", "ldo_ripple"),
    Case("lvlshift, outbuf",                  "ilcm", "buffer"),
    Case("div16",                             "ilcm", "div16"),
    Case("ring (stages)",                     "ring", "ring_top"),
    Case("refbuf, pulsegen",                  "ilcm", "pulse", ("pulse_width_ps", "ref_to_pulse_ps")),
)

LEFT_OUT = (
    ("loop, opposite",        "the closed loop, which simulates the whole multiplier for tens of CPU minutes a corner"),
    ("model",                 "its block measurements simulate the whole multiplier for tens of CPU minutes a corner; signoff run "
                              "runs it at ss_cold alone, for the row lock_time_ss_cold of signoff/ilcm.toml (datasheet, section 6.2)"),
    ("logic",                 "RTL around the tt model, on which no corner bears, and one cold start at 700 MHz around the ss_cold model (case ss_cold_700)"),
    ("acc_tight",             "the acc pump again with tolerances ten times tighter"),
    ("vcdl_supply",           "a second delay-line bench, while vcdl holds the span rows of the specification"),
    ("supply",                "a second regulator bench, about four times as long as ldo_ripple"),
)


class CrossingError(Exception):
    pass


# ------------------------------------------------------------------------------
# Configurations
# ------------------------------------------------------------------------------

def corner_entry(crossing):
    return "\n".join([
        "",
        "[[corner]]",
        f'name    = "{crossing.name}"',
        f'process = "{crossing.process}"',
        f"vdd     = {crossing.vdd:.2f}",
        f"temp    = {crossing.temp:g}",
        f'res     = "{crossing.passives}"',
        f'cap     = "{crossing.passives}"',
        "",
    ])


def private_config(text, project, crossings=CROSSINGS):
    """The project's configuration under its own name, with the crossings as extra corners."""
    pattern = re.compile(rf'^name(\s*)=(\s*)"{re.escape(project)}"\s*$', re.MULTILINE)
    if len(pattern.findall(text)) != 1:
        raise CrossingError(f"the configuration of {project} has no single name line")
    text = pattern.sub(rf'name\1=\2"{project}-crossings"', text)
    header = "# Written by python3 -m mazurka.crossings from signoff/{0}.toml; do not edit.\n".format(project)
    return header + text + "".join(corner_entry(crossing) for crossing in crossings)


def config_path(project):
    return FOLDER / f"{project}-crossings.toml"


def write_configs():
    for project in sorted({case.config for case in CASES}):
        source = Path("signoff") / f"{project}.toml"
        path = config_path(project)
        path.write_text(private_config(source.read_text(), project))
        checked = subprocess.run(["signoff", "validate", str(path)], capture_output=True, text=True)
        if checked.returncode != 0:
            raise CrossingError(f"signoff validate {path} failed: {(checked.stdout + checked.stderr).strip()[:400]}")


# ------------------------------------------------------------------------------
# Rows
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.rpartition(".")[0]

    @property
    def quantity(self):
        return self.figure.rpartition(".")[2]

    @property
    def limit(self):
        words = [f"at least {self.min:g}" if self.min is not None else "",
                 f"at most {self.max:g}" if self.max is not None else ""]
        return ", ".join(word for word in words if word) + (f" {self.unit}" if self.unit else "")

    def margin(self, value):
        margins = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max)) if bar is not None]
        return min(margins, default=0.0)


def load_rows(path, seen=None):
    """Every [[spec]] row of a configuration and the files it includes."""
    seen = set() if seen is None else seen
    path = Path(path)
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    with open(path, "rb") as stream:
        data = tomllib.load(stream)
    rows = []
    includes = data.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        rows += load_rows(ROOT / include if not Path(include).is_absolute() else include, seen)
    for entry in data.get("spec", []):
        if "name" not in entry or "figure" not in entry:
            raise CrossingError(f"a [[spec]] row of {path} has no name or figure")
        rows.append(Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"),
                        entry.get("unit", ""), entry.get("stretch", False)))
    return rows


# ------------------------------------------------------------------------------
# Output of signoff sim
# ------------------------------------------------------------------------------

NUMBER  = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE  = re.compile(rf"^(\w+)=(?:({NUMBER})(?:\.\.({NUMBER})(?:\(sigma [^)]*\))?)?|(none))$")
VERDICT = re.compile(r"^row ([\w.+-]+), (met|missed|measured|not measured)( on the schematic)?: (.*)$")
WORST   = re.compile(rf"^({NUMBER})\b")
CLOSING = re.compile(r"^Not a sign-off\. (.*); runs in (\S+)$")


@dataclasses.dataclass
class Outcome:
    """What one signoff sim run of one bench at one corner printed."""
    figures: dict = dataclasses.field(default_factory=dict)      # name -> list of numbers, or None
    verdicts: dict = dataclasses.field(default_factory=dict)     # row -> (status, worst value or None, text)
    fault: str = ""
    netlist: str = ""
    folder: str = ""
    carried: bool = False                                          # rows read back from the previous document


def parse_figures(body):
    """Figures of a summary line, or None when the line is a fault."""
    body = re.sub(r" and \d+ more$", "", body.strip())
    figures = {}
    for word in body.split(", "):
        found = FIGURE.match(word)
        if not found:
            return None
        name, low, high, none = found.groups()
        figures[name] = None if none else [float(low)] + ([float(high)] if high else [])
    return figures


def netlist_of(words, holds_ring):
    """Schematic or extracted ring, from the closing line's list of cells simulated as schematics."""
    if words.startswith("Extracted"):
        return "extracted ring"
    if not words.startswith("Schematic of "):
        raise CrossingError(f"unknown netlist in the closing line: {words[:80]}")
    plain = re.sub(r" and \d+ more$", "", words[len("Schematic of "):]).split(", ")
    return "extracted ring" if holds_ring and "ring" not in plain else "schematic"


def parse_output(text, bench, corner, holds_ring=False):
    outcome = Outcome()
    summary = f"{bench} {corner}:"
    summaries = 0
    for line in text.splitlines():
        line = line.rstrip()
        if line.startswith(summary + " "):
            summaries += 1
            body = line[len(summary):].strip()
            figures = parse_figures(body)
            if figures is None:
                outcome.fault = body
            else:
                outcome.figures.update(figures)
        elif line.startswith("row "):
            found = VERDICT.match(line)
            if not found:
                raise CrossingError(f"unreadable row line: {line[:120]}")
            name, status, _, detail = found.groups()
            worst = WORST.match(detail)
            outcome.verdicts[name] = (status, float(worst[1]) if worst and status != "not measured" else None, detail)
        elif CLOSING.match(line):
            words, outcome.folder = CLOSING.match(line).groups()
            outcome.netlist = netlist_of(words, holds_ring)
    if summaries != 1:
        raise CrossingError(f"{summaries} summary lines for {bench} at {corner}, expected 1")
    if not outcome.netlist:
        raise CrossingError(f"no closing line for {bench} at {corner}")
    return outcome


# ------------------------------------------------------------------------------
# Judgement
# ------------------------------------------------------------------------------

@dataclasses.dataclass
class Line:
    row: str
    figure: str
    value: str
    limit: str
    status: str                                # met, missed, error or no row
    note: str = ""


def fmt(value):
    return f"{value:.4g}"


def judge(row, values):
    """Status of a row against every value that its figure printed."""
    if not values or any(value is None or not math.isfinite(value) for value in values):
        return "error"
    worst = min(values, key=row.margin)
    return "met" if row.margin(worst) >= 0 else "missed"


def judge_case(case, rows, outcome):
    """One line a row of the bench (or a shown figure), with signoff's verdict where it gave one."""
    if outcome.fault:
        return [Line("", "(run)", "", "", "error", outcome.fault)]
    lines = []
    for row in [row for row in rows if row.bench == case.bench]:
        printed = outcome.figures.get(row.quantity)
        mine = judge(row, printed or [])
        if row.name in outcome.verdicts:
            status, worst, detail = outcome.verdicts[row.name]
            if status == "not measured":
                lines.append(Line(row.name, row.quantity, "", row.limit, "error", detail))
                continue
            mine = judge(row, [worst]) if worst is not None else "error"
            theirs = {"met": "met", "missed": "missed"}.get(status, mine)
            if mine != theirs:
                lines.append(Line(row.name, row.quantity, fmt(worst) if worst is not None else "", row.limit, "error",
                                  f"signoff says {theirs}, the limit says {mine}"))
                continue
            values = printed if printed else [worst]
        else:
            if mine == "error":
                lines.append(Line(row.name, row.quantity, "", row.limit, "error", "figure not printed"))
                continue
            values = printed
        value = fmt(min(values, key=row.margin))
        if len(values) > 1:
            value = f"{fmt(min(values))} to {fmt(max(values))}"
        status = mine + " (stretch)" * row.stretch
        lines.append(Line(row.name, row.quantity, value, row.limit, status))
    if not lines:
        for name in case.shown or sorted(outcome.figures):
            printed = outcome.figures.get(name)
            if not printed:
                lines.append(Line("", name, "", "", "error", "figure not printed"))
                continue
            value = fmt(printed[0]) if len(printed) == 1 else f"{fmt(printed[0])} to {fmt(printed[-1])}"
            lines.append(Line("", name, value, "", "no row"))
    return lines


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def output_path(crossing, case):
    return FOLDER / "runs" / crossing.name / f"{case.bench}.txt"


def run_case(crossing, case, log):
    folder = FOLDER / "runs" / crossing.name / case.bench
    command = ["signoff", "sim", str(config_path(case.config)), case.bench, "--corner", crossing.name,
               "--samples", "0", "-j", "1", "--out", str(folder)]
    start, cpu = time.time(), time.process_time()
    done = subprocess.run(command, capture_output=True, text=True)
    seconds = time.time() - start
    output_path(crossing, case).write_text(
        f"$ {' '.join(command)}\n{done.stdout}{done.stderr}exit {done.returncode}, {seconds:.0f} s\n")
    log(f"{crossing.name:<17} {case.bench:<11} exit {done.returncode}  {seconds:6.0f} s")
    return done.returncode


def read_case(crossing, case):
    """Outcome of a saved run; a missing or broken run comes back as a fault."""
    path = output_path(crossing, case)
    if not path.exists():
        return Outcome(fault="not run")
    text = path.read_text()
    ending = re.search(r"^exit (-?\d+), \d+ s$", text, re.MULTILINE)
    deck = Path("benches") / f"{case.bench}.sp"
    holds_ring = deck.exists() and re.search(r"(?m)^\.include\s+circuits/ring\.spice", deck.read_text()) is not None
    try:
        outcome = parse_output(text, case.bench, crossing.name, holds_ring)
    except CrossingError as error:
        return Outcome(fault=f"{error} (exit {ending[1] if ending else 'unknown'})")
    if not ending or ending[1] not in ("0", "1"):
        outcome.fault = outcome.fault or f"signoff sim ended with exit {ending[1] if ending else 'unknown'}"
    return outcome


def sweep(crossings, cases):
    log_path = FOLDER / "crossings.log"

    def log(text):
        line = f"{time.strftime('%H:%M:%S')} {text}"
        print(line, flush=True)
        with open(log_path, "a") as stream:
            stream.write(line + "\n")

    jobs = [(crossing, case) for crossing in crossings for case in cases if crossing.runs(case)]
    for crossing in crossings:
        (FOLDER / "runs" / crossing.name).mkdir(parents=True, exist_ok=True)
    log(f"sweep of {len(jobs)} runs, {RUNS} at a time")
    with concurrent.futures.ThreadPoolExecutor(max_workers=RUNS) as pool:
        list(pool.map(lambda job: run_case(*job, log), jobs))
    log("sweep done")


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

# Causes found for a case that misses or fails, keyed by crossing and bench
FINDINGS = {
    ("ss_cold", "edges", "edges_fs_alternating"):
        "The in-pattern offset trim stopped after five runs, 96 fs above the lone-edge trip of 27.46 ps, "
        "on four decisions that alternated against their signs, because the bench ends the trim whenever two "
        "of four decisions are 1. The slowest 10 fs decision took 802 ps from the SOUT edge (568 ps at ss), "
        "longer than the 714 ps half period in which the sense amplifier evaluates, so a 10 fs decision at "
        "1.71 V and -40 C can fall outside its own window. Listed, not mended.",
    ("ss_cold", "injection", "lock_range_low"):
        "Open at tt (1.60 %) and ss (0.82 %) as well. A stronger injection switch raises it but pushes "
        "beta_early past 0.8 at ff, as recorded in the note on injection strength over the corners. Listed.",
    ("ss_cold", "acc", "acc_step_up"):
        "The up step falls to 0.399 fC at VC 1.3 V against 0.932 fC down, the up path of the pump losing its "
        "headroom at 1.71 V with the raised thresholds of the cold slow corner. Listed.",
    ("ss_cold", "acc", "acc_gear_low"):
        "The down step in the acquisition gear is 6.77 times the tracking step at VC 1.3 V. Listed with acc_step_up.",
    ("ss_cold", "vcdl"):
        "The line stops toggling at code 6 with VC2 0.4 V (first edge 5.38 ns late), so the bench quits before "
        "it prints its figures. Codes 0 to 5 ran, from 2.78 ns (code 0, VC2 1.4 V) to 4.95 ns (code 5, VC2 0.4 V), "
        "so the span rows would be met by those codes. Listed.",
    ("ff_hot_low", "polsense", "polarity_margin"):
        "The sample came 558 ps after PULSE and 92.7 ps after E0 in mode 7 on the wrong phase, because the "
        "xhigh_po resistor and the MIM load of its delay are both low here. Mended (section 5).",
    ("ff_hot_low", "injection", "lock_range_low"):
        "Open at tt and ss as well (see ss_cold). Listed.",
    ("ff_hot_low", "slope", "slope_balance"):
        "delta is +0.0035 ps at VC3 0.5 V and rises to 6.2 ps at 1.3 V, so it never crosses zero inside the "
        "window and the bench extrapolates the balance to 0.4995 V. The slope loop keeps 6.2 ps of authority "
        "above its balance but none below it. Listed.",
    ("ff_hot_low", "vcdl", "vcdl_long"):
        "The longest delay is code 7 at VC2 0.4 V, 3.74 ns against 4.72 ns at ff. At VC2 0.4 V the lvt VC2 "
        "transconductor should be off, and at 125 C its threshold is likely low enough for it to add current. "
        "The 500 MHz mode needs 4.0 ns, so it cannot trim to 2T here. Listed.",
    ("ss_low_passives", "polsense", "polarity_wrong"):
        "In mode 7 on the wrong phase E0 lies 104 ps before the sample (126 ps with the longer delay resistor), "
        "yet POL reads 1. A master keeper twice as wide gave the same reading, so the settling of the latch "
        "loop is not the cause. Not found, listed.",
    ("ss_low_passives", "injection", "lock_range_low"):
        "Open at tt and ss as well (see ss_cold). Listed.",
    ("ss_low_passives", "acc", "acc_gear_low"):
        "The up step in the acquisition gear is 6.41 times the tracking step at VC 1.3 V (6.95 against 1.08 fC), "
        "where the low resistors raise the gear current and its source runs short of headroom. Listed.",
    ("ss_low_passives", "vcdl", "vcdl_long"):
        "The longest delay is code 7 at VC2 0.4 V, 3.97 ns. The low resistors of the bias raise the cell "
        "current at every code. Listed with ff_hot_low.",
    ("ff_high_passives", "polsense"):
        "The bench quits in mode 6 because the ring ended on the right phase (E0 0.672 periods after PULSE, "
        "POL 1) from every start it tried, so the other lock point could not be sampled. Modes 5 and 6 read "
        "POL 1 on the right phase, mode 5 POL 0 on the other. Listed as a bench that cannot run here.",
    ("ff_high_passives", "acc", "acc_step_down"):
        "The down step falls to 0.416 fC at VC 0.5 V (0.695 fC up), the short x1 down step that also sets the "
        "open gear_high row, with the high resistors lowering the pump current. Listed.",
    ("ff_high_passives", "vcdl"):
        "The line stops toggling at code 6 with VC2 0.4 V (first edge 6.88 ns late), as at ss_cold, so the bench "
        "quits before it prints its figures. Codes 0 to 5 ran, from 1.88 ns (code 0, VC2 1.4 V) to 4.99 ns "
        "(code 5, VC2 0.4 V). The high resistors lower the cell current at every code. Listed.",
}

# Mends made after the sweep: block, change, then (corner, figure, before, after) from the runs of the mend
MENDS = (
    ("polsense", "the delay resistor XDR lengthened from 3 to 3.25 um, as in the note on the sample that came "
                 "too close to E0 at ff hot and low supply. The tt, ss and ff values before it come from the "
                 "clean-clone sign-off run.",
     (("tt",               "polarity_margin", "186.4 ps", "210.1 ps"),
      ("ss",               "polarity_margin", "257 ps",   "289.9 ps"),
      ("ff",               "polarity_margin", "136 ps",   "152.3 ps"),
      ("ss_cold",          "polarity_margin", "203.0 ps", "159.0 ps"),
      ("ff_hot_low",       "polarity_margin", "92.7 ps",  "108.2 ps"),
      ("ss_low_passives",  "polarity_wrong",  "1",        "1"),
      ("ss_low_passives",  "polarity_margin", "104.4 ps", "126.3 ps"),
      ("ff_high_passives", "(run)",           "quits in mode 6", "quits in mode 6"))),
    ("div16", "an nfet keeper (W 0.42 um, L 1 um) on each node of every TSPC stage that floats low, as in the "
              "note on the prescaler's miscount of the delay-line ring at ff and 125 C. The values before it come "
              "from the same bench on the divider without keepers, and ff_hot was added for this change.",
     (("tt",               "span_ratio", "16",      "16"),
      ("ss",               "span_ratio", "16",      "16"),
      ("ff",               "span_ratio", "16",      "16"),
      ("ss_cold",          "span_ratio", "16",      "16"),
      ("ff_hot_low",       "span_ratio", "7 to 16", "16"),
      ("ss_low_passives",  "span_ratio", "16",      "16"),
      ("ff_high_passives", "span_ratio", "16",      "16"),
      ("ff_hot",           "span_ratio", "0 to 16", "16"),
      ("tt",               "power_uw",   "77.9",    "121.3"),
      ("ss",               "power_uw",   "73.1",    "113.1"),
      ("ff",               "power_uw",   "83.1",    "131.3"))),
)

# Rows that miss at tt, ss or ff as well, with their own open items
OPEN_AT_CORNERS = ("acc_updown", "acc_residual", "acc_gear_high", "lock_range_low", "vcdl_supply", "beta_early", "beta_late")

INTRODUCTION = """\
The sign-off corners hold process, supply, temperature and passives together
(tt, ss at 1.71 V and 125 C with high passives, ff at 1.89 V and -40 C with low
passives). Each block's shortest bench is run once more at the crossings that
the specification's ranges allow, where the slow and fast extremes of one
quantity meet the other extremes of the rest. The crossings are extra corners
of private copies of signoff/ilcm.toml and signoff/ring.toml, written under
build/crossings/ beside the locked limits, so signoff run and CI never simulate
them. These runs are made outside CI by ``make crossings`` (``python3 -m
mazurka.crossings``), two at a time on one ngspice thread each, and the runs and
their log are kept in build/crossings/.
"""


COUNT = {1: "one", 2: "two", 3: "three", 4: "four", 5: "five", 6: "six"}


def cause(crossing, case, line):
    found = FINDINGS.get((crossing.name, case.bench, line.row)) or FINDINGS.get((crossing.name, case.bench))
    if found:
        return found
    if line.row in OPEN_AT_CORNERS:
        return "Missed at tt, ss or ff as well, and open there."
    return "not found"


def rst_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append("   * - " + (row[0] or " "))
        lines += [f"     - {cell or ' '}" for cell in row[1:]]
    return lines


def heading(text, mark):
    return [text, mark * len(text), ""]


def document(results, crossings=CROSSINGS, cases=CASES):
    """The text of doc/crossings.rst from {(crossing name, bench): (outcome, lines)}."""
    out = [".. Generated by python3 -m mazurka.crossings from the runs in build/crossings/; do not edit.", ""]
    out += heading("Crossed corners", "=") + INTRODUCTION.splitlines() + [""]

    out += heading("1. Crossings", "-")
    out += [f"The following table lists the {COUNT.get(len(crossings), len(crossings))} crossings. Resistors and "
            "capacitors move together, as the", "kit's corners allow.", ""]
    out += rst_table(["crossing", "transistors", "VDD", "temperature", "passives", "case"],
                     [[c.name, c.process, f"{c.vdd:.2f} V", f"{c.temp:g} C", c.passives, c.about] for c in crossings])
    out += [""]
    for crossing in [c for c in crossings if c.benches]:
        out += [f"At {crossing.name} only bench {', '.join(crossing.benches)} is run, and the other benches have not "
                "been run there.", ""]

    out += heading("2. Benches", "-")
    out += ["The following table lists the bench run for each block. Blocks without a bench of their own",
            "run inside the bench that names them. Every bench that holds the ring simulates its",
            "capacitance-only extraction, the others the schematics.", ""]
    out += rst_table(["blocks", "bench", "configuration"],
                     [[case.blocks, case.bench, f"build/crossings/{case.config}-crossings.toml"] for case in cases])
    out += ["", "The following benches are not run at the crossings.", ""]
    out += rst_table(["bench", "reason"], [list(item) for item in LEFT_OUT])
    out += [""]

    out += heading("3. Results", "-")
    out += ["Each figure is the worst value that the run printed, judged against every row of its bench",
            "from signoff/ilcm.limits.toml, signoff/ring.limits.toml and signoff/ilcm.toml. A row that",
            "names fewer corners is judged at every crossing all the same. The buffer bench runs without",
            "its mismatch samples, so its duty rows are judged on the nominal run. Figures of a bench",
            "without rows are listed with no limit. A run that failed, or a figure that was not printed, is",
            "an error.", ""]
    cases_found = []
    for number, crossing in enumerate(crossings, 1):
        out += heading(f"3.{number} {crossing.name}", "~")
        out += [f"The following table lists the runs at {crossing.name} ({crossing.process}, {crossing.vdd:.2f} V, "
                f"{crossing.temp:g} C, {crossing.passives} passives).",
                f"Each was made by ``signoff sim CONFIGURATION BENCH --corner {crossing.name} --samples 0``",
                f"with the configuration of section 2, and its folder is build/crossings/runs/{crossing.name}/BENCH.", ""]
        carried = [case.bench for case in cases if crossing.runs(case) and results[(crossing.name, case.bench)][0].carried]
        if carried:
            out += [f"The rows of {', '.join(carried)} are carried",
                    "from the previous version of this document, because their runs are no longer in",
                    "build/crossings/ and were not made again.", ""]
        table = []
        for case in [case for case in cases if crossing.runs(case)]:
            outcome, lines = results[(crossing.name, case.bench)]
            for index, line in enumerate(lines):
                table.append([case.blocks if index == 0 else "", case.bench if index == 0 else "",
                              line.row, line.figure, line.value, line.limit, line.status + (f" ({line.note})" if line.note else ""),
                              (outcome.netlist or "") if index == 0 else ""])
                if line.status.startswith(("missed", "error")):
                    cases_found.append((crossing, case, line))
        out += rst_table(["blocks", "bench", "row", "figure", "value", "limit", "verdict", "netlist"], table)
        out += [""]

    out += heading("4. Misses and errors", "-")
    if not cases_found:
        out += ["Every row of every bench was met at every crossing.", ""]
    else:
        out += ["The following table lists every row missed and every run that failed at a crossing, with",
                "its cause where it was found.", ""]
        out += rst_table(["crossing", "bench", "row", "value", "limit", "cause"],
                         [[crossing.name, case.bench, line.row or line.figure, line.value or line.note, line.limit,
                           cause(crossing, case, line)]
                          for crossing, case, line in cases_found])
        out += [""]
    if MENDS:
        out += heading("5. Mends", "-")
        out += ["The following mends were made after the sweep. Each was checked with its block's bench at tt, ss",
                "and ff and at the crossings before and after the change, and that bench was then run again at",
                "the crossings by ``python3 -m mazurka.crossings --bench BENCH`` on the mended circuit, which gave",
                "the rows of section 3.", ""]
        for block, change, figures in MENDS:
            out += [f"The following table lists the {block} bench before and after this change: {change}", ""]
            out += rst_table(["corner", "figure", "before", "after"], [list(item) for item in figures])
            out += [""]
    return "\n".join(out)


def carried_rows(text):
    """{(crossing, bench): (outcome, lines)} read back from the tables of section 3 of a written document."""
    found = {}
    crossing = None
    cells = []

    def flush():
        if crossing is None or not cells:
            return
        if len(cells) != 8:
            raise CrossingError(f"a result row of {crossing} has {len(cells)} cells, not 8")
        blocks, bench, row, figure, value, limit, verdict, netlist = cells
        if bench == "bench":
            return
        if bench:
            found[(crossing, bench)] = (Outcome(netlist=netlist, carried=True), [])
        elif not found or list(found)[-1][0] != crossing:
            raise CrossingError(f"a result row of {crossing} comes before its bench")
        key = [key for key in found if key[0] == crossing][-1]
        status, _, note = verdict.partition(" (")
        if note and not note.endswith(")"):
            raise CrossingError(f"unreadable verdict at {crossing}: {verdict}")
        found[key][1].append(Line(row, figure, value, limit, status, note[:-1]))

    for line in text.split("\n4. Misses and errors")[0].splitlines():
        heading_found = re.match(r"^3\.\d+ (\w+)$", line)
        item = re.match(r"^   \* - (.*)$", line)
        more = re.match(r"^     - (.*)$", line)
        if heading_found:
            flush()
            crossing, cells = heading_found[1], []
        elif item:
            flush()
            cells = [item[1].strip()]
        elif more and crossing:
            cells.append(more[1].strip())
    flush()
    return found


def collect(crossings=CROSSINGS, cases=CASES, previous=None):
    """Outcome and lines of every case: its saved run, else its rows in the previous document, else not run."""
    rows = {project: load_rows(config_path(project) if config_path(project).exists() else Path("signoff") / f"{project}.toml")
            for project in {case.config for case in cases}}
    earlier = carried_rows(previous) if previous else {}
    results = {}
    for crossing in crossings:
        for case in [case for case in cases if crossing.runs(case)]:
            key = (crossing.name, case.bench)
            if not output_path(crossing, case).exists() and key in earlier:
                results[key] = earlier[key]
                continue
            outcome = read_case(crossing, case)
            results[key] = (outcome, judge_case(case, rows[case.config], outcome))
    return results


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mazurka.crossings")
    parser.add_argument("--crossing", action="append", help="only this crossing (repeatable)")
    parser.add_argument("--bench", action="append", help="only this bench (repeatable)")
    parser.add_argument("--report", action="store_true", help="rewrite the document from the saved runs")
    args = parser.parse_args(argv)

    crossings = [c for c in CROSSINGS if not args.crossing or c.name in args.crossing]
    cases = [c for c in CASES if not args.bench or c.bench in args.bench]
    if not crossings or not cases or len(crossings) != len(args.crossing or crossings) or len(cases) != len(args.bench or cases):
        parser.error(f"crossings are {', '.join(c.name for c in CROSSINGS)}; benches are {', '.join(c.bench for c in CASES)}")

    os.chdir(ROOT)
    FOLDER.mkdir(parents=True, exist_ok=True)
    if not args.report:
        write_configs()
        sweep(crossings, cases)

    results = collect(previous=REPORT.read_text() if REPORT.exists() else None)
    REPORT.write_text(document(results))
    bad = 0
    for crossing in CROSSINGS:
        for case in [case for case in CASES if crossing.runs(case)]:
            for line in results[(crossing.name, case.bench)][1]:
                bad += line.status.startswith(("missed", "error"))
                print(f"{crossing.name:<17} {case.bench:<11} {line.row:<20} {line.figure:<20} {line.value:<18} {line.limit:<28} {line.status} {line.note}".rstrip())
    print(f"{bad} rows missed or in error; written {REPORT}")
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
