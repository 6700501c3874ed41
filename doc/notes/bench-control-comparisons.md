# Comparisons in ngspice control lines were read as redirections

What failed: a block deck with `let ok = (vecmin(v(vref)) > 0.94) & ...` wrote a file named `0.94)` into
the project's root and gave no result.

Cause: in `.control` lines, `<` and `>` are input and output redirection, as in a shell.

Fix: every comparison in the benches is written with ngspice's word operators (`gt`, `lt`, `ge`, `le`,
`eq`). A second trap of the same kind: a vector made by `let` after an analysis belongs to that
analysis's plot and is gone after the next analysis; vectors that must outlive an analysis are made
before the first one, in the const plot.
