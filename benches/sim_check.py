"""The main job's check of one `signoff sim` run at tt (Makefile, benches-tt).

`signoff sim` exits non-zero when a binding row misses, and it does not read the pending list. The main
job runs every bench at tt, so a bench whose binding row is a recorded miss (on signoff/pending as
CONFIG:spec:ROW, with its attempts) would stop it. This script passes such a run and nothing else:

    python benches/sim_check.py CONFIG LOG EXIT_STATUS [PENDING]

- exit status 0: passes;
- otherwise the log must have run to its end (its last line 'Not a sign-off. ...'), hold no row that
  was 'not measured' and no traceback, and name at least one missed row; every missed row must be a
  stretch row of the configuration (its included files too) or listed on the pending list as
  CONFIG:spec:ROW, where CONFIG is the configuration's name (its 'name' key, or its file's stem).
Anything else fails, with the reason on stderr.
"""

import re
import sys
import tomllib
from pathlib import Path

MISSED = re.compile(r"^row ([A-Za-z0-9_]+), missed:", re.M)
NOT_MEASURED = re.compile(r"^row ([A-Za-z0-9_]+), not measured", re.M)


class CheckError(RuntimeError):
    pass


def rows(config):
    """Every [[spec]] row of CONFIG and its included files: name -> stretch."""
    path = Path(config)
    data = tomllib.loads(path.read_text())
    found = {}
    for include in [data.get("include", [])] if isinstance(data.get("include"), str) else data.get("include", []):
        found.update(rows(include))
    for row in data.get("spec", []):
        found[row["name"]] = bool(row.get("stretch", False))
    return found


def config_name(config):
    data = tomllib.loads(Path(config).read_text())
    return data.get("name", Path(config).stem)


def pending_keys(pending):
    keys = set()
    for line in Path(pending).read_text().splitlines():
        if line.strip():
            keys.add(line.split()[0])
    return keys


def check(config, log_text, status, pending):
    if status == 0:
        return "passed"
    lines = [line for line in log_text.splitlines() if line.strip()]
    if not lines or not lines[-1].startswith("Not a sign-off."):
        raise CheckError(f"exit {status} and the log did not run to its end")
    if "Traceback" in log_text:
        raise CheckError(f"exit {status} with a traceback in the log")
    unmeasured = NOT_MEASURED.findall(log_text)
    if unmeasured:
        raise CheckError(f"exit {status}: rows not measured: {', '.join(unmeasured)}")
    missed = MISSED.findall(log_text)
    if not missed:
        raise CheckError(f"exit {status} with no missed row to account for it")
    known = rows(config)
    name = config_name(config)
    keys = pending_keys(pending)
    open_rows = []
    for row in missed:
        if row not in known:
            raise CheckError(f"missed row {row} is not a row of {config}")
        if known[row]:
            continue
        if f"{name}:spec:{row}" not in keys:
            raise CheckError(f"missed row {row} is not on {pending} as {name}:spec:{row}")
        open_rows.append(row)
    if not open_rows:
        raise CheckError(f"exit {status}, and every missed row is a stretch row")
    return "every binding row that missed is on the pending list: " + ", ".join(open_rows)


def main(argv):
    if len(argv) not in (4, 5):
        print(__doc__.split("\n\n")[1].strip(), file=sys.stderr)
        return 2
    config, log, status = argv[1], argv[2], argv[3]
    pending = argv[4] if len(argv) == 5 else "signoff/pending"
    try:
        status = int(status)
        text = Path(log).read_text(errors="replace")
        print(f"sim_check: {log}: {check(config, text, status, pending)}")
    except (CheckError, OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"sim_check: {log}: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
