Weytail residual at reltol 1e-7, against the bench at 1e-6
.include ../../design/channel.spice
.include ../lib/fixtures.spice
.include ../lib/residual_runs.spice
.options method=gear reltol=1e-7 vntol=1e-9 abstol=1e-13
.end
