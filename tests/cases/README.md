# Test cases

The `pa_*.txt` files are small wrdata-style inputs written by hand for `tests/test_measure.py`. Each one is broken in a single way: `pa_non_numeric.txt` has a non-numeric field on line 4, `pa_ragged.txt` has a short row on line 4 and `pa_missing_column.txt` has no `vcas` column.

The `flow_*` files are hand-written DRC reports, route logs and slack outputs for `tests/test_flow_figures.py`. The `garbled`, `missing` and `unconstrained` ones are each broken in one way.

`model_table_linear.table` is a made-up model table, written by `make_model_table.py`, for the model's own tests and the logic bench. It comes from no simulation.
