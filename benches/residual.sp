Weytail residual: canceller output at 2 fC and 60 fC, trim code 4, one step grid
.include ../design/channel.spice
.include lib/fixtures.spice
.include lib/residual_runs.spice

* Both charges share a 20 ps maximum step and tight tolerances, because the 2 fC residual is tens of
* microvolts at the limit. abstol stays at 1e-13: at 1e-15 the operating point does not converge at
* the fast corner.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-13
.end
