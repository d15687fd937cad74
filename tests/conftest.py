# -----------------------------------------------------------------------------
# conftest.py  shared test paths and raw file writer
# -----------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pytest

REPO  = Path(__file__).resolve().parents[1]
CASES = REPO / "tests" / "cases"

if str(REPO) not in sys.path:
    sys.path.insert(0, str(REPO))


# =============================================================================
# Raw file writer
# =============================================================================

def write_raw(path, plots, binary=True):
    """plots: (plotname, {vector name: array}) pairs, the first vector the scale."""
    with open(path, "wb") as out:
        for plotname, vectors in plots:
            names = list(vectors)
            columns = [np.asarray(vectors[name]) for name in names]
            complex_data = any(np.iscomplexobj(column) for column in columns)
            points = columns[0].size

            # header
            lines = ["Title: bhal test",
                     "Date: none",
                     f"Plotname: {plotname}",
                     f"Flags: {'complex' if complex_data else 'real'}",
                     f"No. Variables: {len(names)}",
                     f"No. Points: {points}",
                     "Variables:"]
            lines += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
            lines.append("Binary:" if binary else "Values:")
            out.write(("\n".join(lines) + "\n").encode())

            # data
            table = np.stack(columns, axis=1).astype(complex if complex_data else float)
            if binary:
                if complex_data:
                    table = np.stack([table.real, table.imag], axis=2)
                out.write(table.astype("<f8").tobytes())
                continue
            for point, row in enumerate(table):
                for column, value in enumerate(row):
                    text = (f"{value.real:.15e},{value.imag:.15e}" if complex_data
                            else f"{value:.15e}")
                    lead = f" {point}" if column == 0 else ""
                    out.write(f"{lead}\t{text}\n".encode())
                out.write(b"\n")


@pytest.fixture
def raw_writer():
    return write_raw
