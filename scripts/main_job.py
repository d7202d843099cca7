"""Exit status of the main job: signoff sim's own row verdicts, where a row that
signoff/pending lists as not built yet does not stop the job."""
import re
import sys

ROW = re.compile(r"^row (\S+), (.+)$")


def unbuilt(pending):
    keys = set()
    for line in pending.splitlines():
        parts = line.split(None, 1)
        if len(parts) == 2 and parts[1].startswith("not built"):
            keys.add(parts[0])
    return keys


def verdict(log, pending, status, config="waitune"):
    """Rows that stop the job. A log with no row line stops it, and so does a failed
    signoff sim whose rows were all met, since something else went wrong."""
    rows = [ROW.match(line).groups() for line in log.splitlines() if ROW.match(line)]
    if not rows:
        return ["no row line in the signoff sim log"]
    open_rows = [(name, text) for name, text in rows if not text.startswith("met")]
    if status != 0 and not open_rows:
        return [f"signoff sim exit status {status} with every row met"]
    allowed = unbuilt(pending)
    return [f"{name}: {text}" for name, text in open_rows
            if f"{config}:spec:{name}" not in allowed]


def main():
    log_path, pending_path, status = sys.argv[1], sys.argv[2], int(sys.argv[3])
    with open(log_path) as log, open(pending_path) as pending:
        stops = verdict(log.read(), pending.read(), status)
    for line in stops:
        print(f"main job stopped by {line}")
    if not stops and status != 0:
        print("rows not built yet, listed in signoff/pending, were left open")
    sys.exit(1 if stops else 0)


if __name__ == "__main__":
    main()
