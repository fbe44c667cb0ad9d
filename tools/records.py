"""Writer of the CSV records in runs/."""

import csv
from pathlib import Path


def write_record(path, comments, columns, rows):
    """Comment lines (each written after '# '), the column names, then the rows."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    with path.open("w", newline="") as handle:
        handle.write("".join(f"# {line}\n" for line in comments))
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(columns)
        writer.writerows(rows)
