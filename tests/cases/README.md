# Test cases

Each folder holds a small ngspice deck and the wrdata tables that it writes.
The tables are generated files: `make -C tests/cases` runs every deck again
and rewrites them. The decks are circuits with a closed-form answer (dividers,
an RC ramp, a linear loop), so the tests can compare each figure with that
answer. `trim_garbled` has no deck: its table is a damaged copy that tests the
reader's refusal of a damaged file.

`centroids` holds two excerpts of a layout log, written by hand: the
centroid table of the drawn bias cell, and a table with groups off their
set's centre by known distances.
