# ==================================================================
# common.py  Runs of signoff sim, run folders and reports
# ==================================================================
import json
import math
import os
import re
import subprocess
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

CONFIG   = "signoff/mixer.toml"
SAMPLES  = 30                     # mismatch samples of the isolation row
RUN_ROOT = Path("build/signoff/hybrid_study")
CORES    = 4                      # timed simulations at once, one core each


class StudyError(Exception):
    pass


def jobs(environment=None):
    """Cores from JOBS, which make passes on, or None for signoff's own choice."""
    value = (os.environ if environment is None else environment).get("JOBS", "").strip()
    if not value:
        return None
    if not value.isdigit() or int(value) < 1:
        raise StudyError(f"JOBS must be a whole number of cores of at least 1, not {value!r}")
    return int(value)


# ------------------------------------------------------------------
# Runs through signoff sim
# ------------------------------------------------------------------

def parse(bench, text):
    """Figures by corner from the lines "BENCH CORNER: name=value, ..." that signoff sim prints."""
    found = {}
    for line in text.splitlines():
        if not line.startswith(f"{bench} "):
            continue
        match = re.match(rf"^{re.escape(bench)} (\S[^:]*): (.+)$", line)
        if not match or match[1] in found:
            raise StudyError(f"signoff sim {bench} printed a garbled line: {line!r}")
        figures = {}
        for item in match[2].split(", "):
            name, _, value = item.partition("=")
            try:
                number = float(value)
            except ValueError:
                number = math.nan
            if not re.fullmatch(r"\w+", name) or name in figures or not math.isfinite(number):
                raise StudyError(f"signoff sim {bench} printed a garbled figure {item!r} at {match[1]}")
            figures[name] = number
        found[match[1]] = figures
    return found


def simulate(bench, corner=None, config=CONFIG, at=(), samples=None):
    """Figures by corner from `signoff sim` on the schematic, or by sample from its run logs."""
    command = ["signoff", "sim", config, bench, "--schematic"] + (["--corner", corner] if corner else [])
    if jobs():
        command += ["-j", str(jobs())]
    for entry in at:
        command += ["--at", entry]
    if samples is not None:
        command += ["--samples", str(samples)]
    run = subprocess.run(command, capture_output=True, text=True)
    if run.returncode != 0:
        raise StudyError(f"signoff sim {bench} failed (exit {run.returncode}): "
                         f"{(run.stdout + run.stderr).strip()[-600:]}")
    if samples is not None:
        return sample_figures(config, bench, corner, samples)
    found = parse(bench, run.stdout)
    if not found:
        raise StudyError(f"signoff sim {bench} printed no figures: {(run.stdout + run.stderr).strip()[-600:]}")
    return found


def log_figures(text):
    """The lines "name = number" of a run log or a post log."""
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", text, re.M):
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            raise StudyError(f"a log prints {name} = {value!r}, which is no finite number")
        figures[name] = number
    return figures


def run_figures(run, what):
    """Figures of one run folder, from the run log and the post log that signoff sim leaves there."""
    logs = [run / name for name in ("run.log", "post.log") if (run / name).is_file()]
    if not logs:
        raise StudyError(f"{run}: signoff sim left no log of {what}")
    figures = {}
    for log in logs:
        figures.update(log_figures(log.read_text(errors="replace")))
    return figures


def sample_figures(config, bench, corner, count, root=Path("build/signoff")):
    """Figures of every mismatch sample at one corner, from the logs that signoff sim leaves."""
    folder = root / f"{Path(config).stem}.sim.{bench}" / "spec" / bench
    found = {index: run_figures(folder / f"{corner}_sample_{index}", f"sample {index} at {corner}")
             for index in range(1, count + 1)}
    return {corner: found}


def label(found, corner, setting, value):
    """The run label of a corner with one --at setting, whatever the number format signoff prints."""
    for text in found:
        name, *settings = text.split()
        for item in settings:
            key, _, number = item.partition("=")
            try:
                if name == corner and key == setting and math.isclose(float(number), value, rel_tol=1e-9):
                    return text
            except ValueError:
                raise StudyError(f"run label {text!r} carries {item!r}, which is no number") from None
    raise StudyError(f"no run at {corner} with {setting}={value:g}")


def take(found, corner, names, bench):
    """The named figures of one corner, each of which the bench must have printed."""
    if corner not in found:
        raise StudyError(f"signoff sim {bench} printed nothing at {corner}")
    missing = [name for name in names if name not in found[corner]]
    if missing:
        raise StudyError(f"signoff sim {bench} printed no {', '.join(missing)} at {corner}")
    broken = [name for name in names if not math.isfinite(found[corner][name])]
    if broken:
        raise StudyError(f"signoff sim {bench} printed {', '.join(broken)} at {corner} as no finite number")
    return found[corner]


def commit():
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    dirty = subprocess.run(["git", "status", "--porcelain", "--", "cells", "benches", "pangem", "signoff"],
                           capture_output=True, text=True).stdout.strip()
    return head + (" with uncommitted changes" if dirty else "") if head else "no commit"


# ------------------------------------------------------------------
# Corners, points and limits of a configuration
# ------------------------------------------------------------------

def configuration(config):
    """Each file of a configuration with its included files, once, as (path, values)."""
    pending, seen = [Path(config)], set()
    while pending:
        path = pending.pop(0)
        if path in seen:
            continue
        seen.add(path)
        try:
            values = tomllib.loads(path.read_text())
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise StudyError(f"{path}: {error}") from None
        include = values.get("include", [])
        pending += [Path(name) for name in ([include] if isinstance(include, str) else include)]
        yield path, values


def corner_table(config):
    """Process, passive corners, supply and temperature of each corner, over the included files."""
    corners = {}
    for path, values in configuration(config):
        for entry in values.get("corner", []):
            name = entry.get("name")
            try:
                corner = {"process": str(entry["process"]), "vdd": float(entry["vdd"]),
                          "temp": float(entry["temp"]), "res": str(entry.get("res", "typical")),
                          "cap": str(entry.get("cap", "typical"))}
            except (KeyError, TypeError, ValueError) as error:
                raise StudyError(f"{path}: corner {name} lacks a process, supply or temperature ({error})") from None
            if name in corners:
                raise StudyError(f"{path}: corner {name} is defined twice")
            corners[name] = corner
    return corners


def point(label, corners):
    """A run's label "CORNER temp=T vdd=V" as process, passive corners, temperature and supply."""
    name, *settings = label.split()
    if name not in corners:
        raise StudyError(f"point {label!r} names no corner of the configuration")
    values = dict(corners[name])
    for setting in settings:
        key, _, value = setting.partition("=")
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if key not in ("temp", "vdd") or not math.isfinite(number):
            raise StudyError(f"point {label!r} carries {setting!r}, which is neither a temperature nor a supply")
        values[key] = number
    return values["process"], values["res"], values["cap"], round(values["temp"], 6), round(values["vdd"], 6)


def distinct_points(labels, corners):
    return len({point(label, corners) for label in labels})


def spec_rows(config=CONFIG):
    """The [[spec]] rows of a configuration, over the included files, by name."""
    rows = {}
    for _, values in configuration(config):
        for row in values.get("spec", []):
            rows[row.get("name")] = row
    return rows


def row_limit(name, bound, config=CONFIG):
    row = spec_rows(config).get(name)
    value = None if row is None else row.get(bound)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StudyError(f"{config} holds no {bound} limit for the row {name}")
    return float(row[bound])


# ------------------------------------------------------------------
# Timed runs of one bench, each in its own folder
# ------------------------------------------------------------------

@dataclass(frozen=True)
class Job:
    bench: str
    corner: str
    netlist: str = "mixer"
    at: tuple = ()
    samples: int = 0
    tag: str = ""
    layout: str = ""              # the mixer's GDS, whose extracted netlist then runs
    mismatch: bool = True         # False runs a row with samples once, without mismatch

    @property
    def folder(self):
        return RUN_ROOT / ".".join(filter(None, (self.netlist, self.bench, self.corner, self.tag)))

    def command(self, config=CONFIG):
        netlist = ["-D", f"mixer_layout={self.layout}"] if self.layout else ["--schematic"]
        command = ["signoff", "sim", config, self.bench, *netlist, "--corner", self.corner, "-j", "1",
                   "-D", f"netlist={self.netlist}", "--out", str(self.folder)]
        for entry in self.at:
            command += ["--at", entry]
        if self.samples:
            command += ["--samples", str(self.samples)]
        elif not self.mismatch:
            command += ["--samples", "0"]
        return command


@dataclass
class Outcome:
    job: Job
    figures: dict = None          # by name, or by sample and name
    seconds: float = math.nan     # wall clock of the whole run
    error: str = ""
    commit: str = ""
    load: float = math.nan        # machine load average at the end of the run

    @property
    def per_run(self):
        return self.seconds / max(self.job.samples, 1)


def run_folders(job):
    """The run folders that signoff sim left for a job, one per sample or one in all."""
    folder = job.folder / "spec" / job.bench
    runs = sorted(path for path in folder.glob("*") if path.is_dir()) if folder.is_dir() else []
    if not job.samples:
        if len(runs) != 1:
            raise StudyError(f"{folder}: {len(runs)} run folders where one is expected")
        return {None: runs[0]}
    found = {}
    for path in runs:
        match = re.fullmatch(r".+_sample_(\d+)", path.name)
        if not match or int(match[1]) in found:
            raise StudyError(f"{folder}: run folder {path.name} is no single sample")
        found[int(match[1])] = path
    if sorted(found) != list(range(1, job.samples + 1)):
        raise StudyError(f"{folder}: samples {sorted(found)} where 1 to {job.samples} are expected")
    return found


def outcome(job, record):
    """Figures of a finished job from what signoff sim printed and left."""
    if record["returncode"] != 0:
        return Outcome(job, seconds=record["seconds"], error=f"signoff sim {job.bench} on {job.netlist} at "
                       f"{job.corner} failed (exit {record['returncode']}): "
                       f"{' '.join((record['stdout'] + record['stderr']).split())[-400:]}")
    if job.samples:
        figures = {index: run_figures(folder, f"sample {index}") for index, folder in run_folders(job).items()}
        return Outcome(job, figures, record["seconds"])
    found = parse(job.bench, record["stdout"])
    if len(found) != 1:
        return Outcome(job, seconds=record["seconds"], error=f"signoff sim {job.bench} on {job.netlist} at "
                       f"{job.corner} printed {len(found)} result lines where one is expected")
    return Outcome(job, next(iter(found.values())), record["seconds"])


def figures_of(outcomes, jobs, keys):
    """The named figures of each job by its key, and a line for each job that failed or lacks one."""
    found, failures = {}, []
    for name, job in jobs.items():
        result = outcomes[job]
        if result.error:
            failures.append(f"{name}: {result.error}")
            continue
        try:
            found[name] = tuple(figure(result.figures, key, name) for key in keys)
        except StudyError as error:
            failures.append(str(error))
    return found, failures


def with_commit(result, record):
    result.commit = record.get("commit") or "an unnamed commit"
    result.load = record.get("load", math.nan)
    return result


def run(job, recorded=False):
    """One job through signoff sim, timed, or read back from the record that its last run left."""
    record_path = job.folder / "study.json"
    try:
        if recorded:
            try:
                record = json.loads(record_path.read_text())
            except (OSError, ValueError) as error:
                raise StudyError(f"{record_path}: no record of the run ({error})") from None
            if not isinstance(record, dict) or record.get("command") != job.command():
                raise StudyError(f"{record_path}: recorded for another command")
            if not {"seconds", "returncode", "stdout", "stderr"} <= set(record):
                raise StudyError(f"{record_path}: the record lacks its time, exit status or output")
        else:
            start = time.monotonic()
            process = subprocess.run(job.command(), capture_output=True, text=True)
            record = {"command": job.command(), "commit": commit(), "seconds": time.monotonic() - start,
                      "load": os.getloadavg()[0], "returncode": process.returncode, "stdout": process.stdout,
                      "stderr": process.stderr}
            job.folder.mkdir(parents=True, exist_ok=True)
            record_path.write_text(json.dumps(record, indent=1))
        return with_commit(outcome(job, record), record)
    except StudyError as error:
        return Outcome(job, error=str(error))


def run_all(runs, recorded=False, cores=None):
    """Every job, the longest first, at most `cores` at once: JOBS where given, else CORES."""
    cores = cores or jobs() or CORES
    runs = list(dict.fromkeys(runs))
    order = sorted(runs, key=lambda job: (job.netlist == "mixer", job.bench not in ("compression", "isolation")))
    with ThreadPoolExecutor(max_workers=cores) as pool:
        done = dict(zip(order, pool.map(lambda job: run(job, recorded), order)))
    return {job: done[job] for job in runs}


def figure(figures, name, where):
    """One named figure, which must be there and finite."""
    value = (figures or {}).get(name)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{where} gave no {name}")
    return float(value)


def per_run(outcomes, job):
    result = outcomes[job]
    if result.error or not math.isfinite(result.seconds):
        return None
    return result.per_run


def load_text(outcomes):
    """The spread of the machine's load average over a set of runs, as a sentence."""
    loads = [result.load for result in outcomes.values() if math.isfinite(result.load)]
    if not loads:
        return "The machine's load was not recorded."
    which = "these runs" if len(loads) == len(outcomes) else f"the {len(loads)} of {len(outcomes)} runs that recorded it"
    return (f"The machine has {os.cpu_count()} cores, shared with other work, and its one-minute load average "
            f"read {min(loads):.1f} to {max(loads):.1f} at the end of {which}.")


def seconds_text(value):
    return "not run" if value is None else f"{value:.1f}"


def judged(outcomes):
    """The commits that a set of runs judged, as recorded when each ran."""
    found = sorted({result.commit for result in outcomes.values() if result.commit})
    if not found:
        return "no recorded commit"
    return found[0] if len(found) == 1 else "several commits (" + ", ".join(found) + ")"


# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

def write_report(name, title, command, sections, failures, notes=(), runs="no runs"):
    text = [f"# {title}", "", "## 1. Design", "", *notes, "",
            f"The runs judged commit {runs}, and this report was written by `{command}`.", "", *sections, ""]
    text += [f"## {sum(line.startswith('## ') for line in sections) + 2}. Results", ""]
    if failures:
        text += ["The entries below missed their bounds or could not run.", ""]
        text += [f"- {failure}" for failure in failures]
    else:
        text.append("Every entry met its bound.")
    Path("runs").mkdir(exist_ok=True)
    Path("runs", f"{name}.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))


def write(name, target, title, table, failures):
    text = [f"# {name}", "", f"{title} Commit {commit()}, `make {target}` on the schematic.", "", *table, ""]
    if failures:
        text += ["The entries below missed their bounds.", ""] + [f"- {failure}" for failure in failures]
    else:
        text.append("Every entry met its bound.")
    Path("runs").mkdir(exist_ok=True)
    Path("runs", f"{name}.md").write_text("\n".join(text) + "\n")
    print("\n".join(text))
