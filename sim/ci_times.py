import argparse
import sys
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

# SIGNOFF'S FILES
# signoff's logs hold no clock times, so the minutes come from the files' own times. signoff writes MARKER when it
# empties the run folder, each bench's command line into START as the bench starts, and the bench's printout into
# END until it ends. A run's end is its newest file. A folder that was copied without its files' times gives
# nothing true here.
MARKER = ".signoff"
START = "command.log.cmd"
END = "command.log"


class TimesError(RuntimeError):
    pass


@dataclass(frozen=True)
class Bench:
    """A bench at one corner: its folder relative to the run folder, and its start and end in seconds."""
    name: str
    stage: str
    start: float
    end: float

    @property
    def minutes(self):
        return (self.end - self.start) / 60


def benches(folder):
    """Every bench of a finished run folder, longest first; the stage is the folder's first part (spec for the
    benches of signoff sim and signoff run)."""
    folder = Path(folder)
    if not (folder / MARKER).is_file():
        raise TimesError(f"{folder} is not a signoff run folder: no {MARKER}")
    found = []
    for start in sorted(folder.rglob(START)):
        end = start.with_name(END)
        name = start.parent.relative_to(folder).as_posix()
        if not end.is_file():
            raise TimesError(f"{name}: no {END}, so the bench has no end")
        begun, ended = start.stat().st_mtime, end.stat().st_mtime
        if ended < begun:
            raise TimesError(f"{name}: {END} is older than {START}")
        found.append(Bench(name, name.split("/")[0], begun, ended))
    if not found:
        raise TimesError(f"{folder}: no bench logs ({START})")
    return sorted(found, key=lambda bench: (-bench.minutes, bench.name))


def run_span(folder):
    """The run's start and end in seconds: its marker, and its newest file."""
    folder = Path(folder)
    start = (folder / MARKER).stat().st_mtime
    end = max(path.stat().st_mtime for path in folder.rglob("*") if path.is_file())
    return start, end


def stages(found):
    """Each stage's first start, last end and bench count, in order of start."""
    spans = {}
    for bench in found:
        first, last, count = spans.get(bench.stage, (bench.start, bench.end, 0))
        spans[bench.stage] = (min(first, bench.start), max(last, bench.end), count + 1)
    return dict(sorted(spans.items(), key=lambda item: item[1][0]))


def clock(seconds):
    return datetime.fromtimestamp(seconds, timezone.utc).strftime("%H:%M:%S")


def report(folder, longest=5):
    found = benches(folder)
    start, end = run_span(folder)
    lines = [f"{Path(folder).name}: {(end - start) / 60:.1f} minutes, {clock(start)} to {clock(end)} UTC"]
    for stage, (first, last, count) in stages(found).items():
        lines.append(f"stage {stage}: {(last - first) / 60:.1f} minutes, {count} bench{'es' * (count != 1)}, "
                     f"{clock(first)} to {clock(last)}")
    lines.append("longest benches:")
    lines += [f"  {bench.name}: {bench.minutes:.1f} minutes" for bench in found[:longest]]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Minutes of each stage and the longest benches of signoff runs")
    parser.add_argument("folders", nargs="+", type=Path, help="finished run folders, build/signoff/NAME")
    parser.add_argument("--longest", type=int, default=5, help="how many of the longest benches to print")
    arguments = parser.parse_args(argv)
    status = 0
    for folder in arguments.folders:
        try:
            print(report(folder, arguments.longest))
        except (OSError, TimesError) as error:
            print(f"ci_times: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
