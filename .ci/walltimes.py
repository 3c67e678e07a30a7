# Bench wall times of a sign-off run

import sys
from pathlib import Path


def run_seconds(folder):
    """Span of the file times in one run folder."""
    times = [path.stat().st_mtime for path in folder.rglob("*") if path.is_file()]
    return max(times) - min(times) if times else None


def main(report):
    spec = Path(report).parent / "spec"
    benches = sorted(path for path in spec.glob("*") if path.is_dir())
    if not benches:
        print(f"walltimes: no bench runs under {spec}")
        return 1
    print("== bench wall times (longest run of each bench, and the sum of its runs)")
    for bench in benches:
        spans = [seconds for run in bench.iterdir() if run.is_dir() and (seconds := run_seconds(run)) is not None]
        if not spans:
            print(f"walltimes: {bench.name} has no run")
            return 1
        print(f"{bench.name:12s} {max(spans):7.1f} s longest, {sum(spans):7.1f} s over {len(spans)} runs")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/lpf/report.json"))
