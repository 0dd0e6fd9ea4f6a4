Weytail noise: output noise from .noise and the output peak of a 0.1 fC delta
.include ../design/channel.spice
.include lib/fixtures.spice
.param code=4
Vsupply supply 0 {vdd}
Iac near 0 dc 0 ac 1
Xdelta near 0 straw_delta q=0.1f t0=20n
Xbed near pad supply outp outn 0 testbed

.options method=gear reltol=1e-4
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames
noise v(outp,outn) iac dec 20 10k 10g
setplot noise1
wrdata noise.dat onoise_spectrum
save v(outp) v(outn)
tran 10p 150n 0 20p
let vout = v(outp) - v(outn)
wrdata delta.dat vout
.endc
.end
