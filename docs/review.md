# Review table

One row a finding of the plan's design review (R1..R13), with the test or run that closes it and its
result. Figures come from the schematic (xschem netlists with the kit's models) unless a row says
otherwise, and name the bench or deck and corner that made them. A finding whose part is not built, or
whose test has not been run, says so.

REVIEW_ROWS
