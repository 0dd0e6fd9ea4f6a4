Weytail residual with the canceller drawn: canceller output at 2 fC and 60 fC, trim code 4, one step grid
.include ../design/bias.spice
.include ../design/preamp.spice
.include ../design/integrator_a.spice
.include ../design/integrator_b.spice
.include ../design/restorer.spice
.include ../design/channel.spice
.include lib/fixtures.spice
.include lib/residual_runs.spice

* Only the canceller is a listed cell here, so signoff supplies its extraction and the other blocks come
* from their schematics. Tolerances as in the residual bench.
.options method=gear reltol=1e-6 vntol=1e-9 abstol=1e-13
.end
