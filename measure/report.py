"""Figure output for post scripts."""

import math
import os
import sys
from pathlib import Path


class MeasureError(Exception):
    pass


def default_path(file_name):
    run_dir = os.environ.get("SIGNOFF_DIR")
    if not run_dir:
        raise MeasureError(f"no file given and SIGNOFF_DIR is not set (looking for {file_name})")
    return Path(run_dir) / file_name


def format_value(value):
    return f"{value:.6g}"


class Report:
    def __init__(self, stream=None):
        self.stream = stream or sys.stdout
        self.failures = []

    def note(self, text):
        print(f"note: {text}", file=self.stream, flush=True)

    def figure(self, name, value):
        # Refuse a non-finite figure, because it was never measured.
        if not math.isfinite(value):
            raise MeasureError(f"figure {name} is not finite ({value})")
        print(f"{name} = {format_value(value)}", file=self.stream, flush=True)

    def fail(self, text):
        self.failures.append(text)

    def finish(self):
        for text in self.failures:
            print(f"ERROR: {text}", file=self.stream, flush=True)
        return 1 if self.failures else 0


def run(measurement, report=None):
    report = report or Report()
    try:
        measurement(report)
    except MeasureError as error:
        report.fail(str(error))
    except Exception as error:
        # Turn a crash into a failed run with a readable cause.
        report.fail(f"internal error: {type(error).__name__}: {error}")
    return report.finish()
