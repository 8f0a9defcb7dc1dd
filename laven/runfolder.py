"""The report of a signoff run folder, as the generated documents read it."""

import datetime
import json
from pathlib import Path


class RunError(RuntimeError):
    pass


def read_report(run, command, keys=("version", "verdict")):
    """(report.json of `run` as a dict, the day it was written); a missing folder, file or key raises RunError."""
    run = Path(run)
    if not run.is_dir():
        raise RunError(f"{run} is missing; run `{command}` first")
    path = run / "report.json"
    if not path.is_file():
        raise RunError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise RunError(f"{path} cannot be read: {error}") from None
    for key in keys:
        if key not in report:
            raise RunError(f"{path} gives no {key}")
    return report, datetime.date.fromtimestamp(path.stat().st_mtime).isoformat()
