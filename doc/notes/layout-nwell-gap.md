# Well gap between facing PMOS halves

Rows are stacked 1.6 um rail to rail. Where the PMOS half of one row faces the PMOS half of
the next (retiming row below the start-side front end, stop-side front end below the
control row), the two wells ended 0.8 um apart and failed nwell.2a (1.27 um) in both decks.

The gap between such rows is now filled with well, so each pair shares one.
