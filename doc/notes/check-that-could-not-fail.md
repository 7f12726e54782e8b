# Column check that could not fail

The first column check deck passed without saving the supply vector that its comparisons read. ngspice treats a comparison with an undefined vector as false, so every "fail if" test was silently skipped (periph_column decks, schematic). Each check in the periph decks now starts as a failure and passes only on a positive condition, and three planted edits on scratch copies (a strong pull-up, a strong access device, a wrong idle row) were each shown to make the deck fail.
