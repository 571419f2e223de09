# Shortfall list

The one list of figures Kuplet has not yet met. CI prints it at the end of every run; no release
is cut while it holds a row. A row is added only by the check that measured the miss (its id is
the check's), and deleted when the figure is met: the checks fail on a missed figure that is not
listed and on a listed figure that is now met.

| id | figure | measured | since |
|----|--------|----------|-------|
