"""Reading the tables and code records that the benches write."""

import csv
import os


def read_table(path, columns):
    """Rows of a comma-separated table with exactly these columns, as dicts of floats."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != tuple(columns):
            raise ValueError(f"{path}: expected columns {','.join(columns)}")
        return [{key: float(row[key]) for key in columns} for row in reader]


def record_path(argv, default):
    """The record named on the command line, or the bench's own file in its run folder."""
    folder = os.environ.get("SIGNOFF_DIR", ".")
    return os.path.join(folder, argv[1] if len(argv) > 1 else default)
