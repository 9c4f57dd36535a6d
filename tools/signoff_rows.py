"""The row lines of a signoff sim log, as a section of a generated report."""

from pathlib import Path


def print_rows(log):
    print("## Rows as the sign-off command printed them")
    print()
    print("```")
    for line in Path(log).read_text().splitlines():
        if line.startswith("row "):
            print(line)
    print("```")
