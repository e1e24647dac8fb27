# ----------------------------------------------------------------------------
# measure_model_tables.py    writes the period table cases of the tests
# ----------------------------------------------------------------------------
"""Writes measure_model_table_*.csv beside this file, the generated cases of
tests/test_measure_model_files.py: band c at 1700 / (1 + 0.07 c) ps at fine
0, 1.5 per mille slower a fine code, at fine 0, 56 and 63."""

import pathlib

HERE = pathlib.Path(__file__).parent

rows = [f"{c},{f},{1700.0 / (1 + 0.07 * c) * (1 + 0.0015 * f):.4f}"
        for c in range(16) for f in (0, 56, 63)]
garbled = list(rows)
garbled[10] = "3;56;1700.0"
cases = {
    "measure_model_table_survey.csv":        ["c,f,period_ps"] + rows,
    "measure_model_table_band_7_no_56.csv":  ["c,f,period_ps"] + [r for r in rows
                                                                  if not r.startswith("7,56,")],
    "measure_model_table_garbled.csv":       ["c,f,period_ps"] + garbled,
    "measure_model_table_no_header.csv":     rows,
}
for name, lines in cases.items():
    (HERE / name).write_text("\n".join(lines) + "\n")
