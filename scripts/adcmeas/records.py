"""Reading the tables that the benches write."""

import csv


def read_table(path, columns):
    """Rows of a comma-separated table with exactly these columns, as dicts of floats."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or tuple(reader.fieldnames) != tuple(columns):
            raise ValueError(f"{path}: expected columns {','.join(columns)}")
        return [{key: float(row[key]) for key in columns} for row in reader]

