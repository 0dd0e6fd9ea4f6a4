* LOOP RUNS
* Tian's method on the probes that weytail.probes puts into a copy of the product netlist.
.param code=4
Vsupply supply 0 {vdd}
Xbed near pad supply outp outn 0 testbed

* Each loop carries a 0 V probe source in series and a 0 A current probe beside it. Two AC runs a loop:
* the probe voltage at AC 1, then the current probe at AC 1. The restorer's loop is differential, so
* its two sides are driven in antiphase.
.control
optran 1 1 1 0 1n 0
set wr_singlescale
set wr_vecnames

* PREAMP, SIGNAL HALF
alter v.xbed.xchan.xpre_sig.vprobe_fb acmag=1
ac dec 20 10k 10g
let vdrive = v(xbed.xchan.xpre_sig.d)
let vinput = v(xbed.xchan.xpre_sig.fb)
wrdata loop_preamp_v.dat vdrive vinput
alter v.xbed.xchan.xpre_sig.vprobe_fb acmag=0
alter i.xbed.xchan.xpre_sig.iprobe_fb acmag=1
ac dec 20 10k 10g
let iprobe = i(v.xbed.xchan.xpre_sig.vprobe_fb)
wrdata loop_preamp_i.dat iprobe
alter i.xbed.xchan.xpre_sig.iprobe_fb acmag=0

* CMFB
foreach block xinta xintb xcanc
  alter v.xbed.xchan.{$block}.vprobe_cmfb acmag=1
  ac dec 20 10k 10g
  let vdrive = v(xbed.xchan.{$block}.cm)
  let vinput = v(xbed.xchan.{$block}.cmx)
  wrdata loop_cmfb_{$block}_v.dat vdrive vinput
  alter v.xbed.xchan.{$block}.vprobe_cmfb acmag=0
  alter i.xbed.xchan.{$block}.iprobe_cmfb acmag=1
  ac dec 20 10k 10g
  let iprobe = i(v.xbed.xchan.{$block}.vprobe_cmfb)
  wrdata loop_cmfb_{$block}_i.dat iprobe
  alter i.xbed.xchan.{$block}.iprobe_cmfb acmag=0
end

* BASELINE RESTORER
alter v.xbed.xchan.xrest.vprobe_blr_p acmag=1
alter v.xbed.xchan.xrest.vprobe_blr_n acmag=1
alter v.xbed.xchan.xrest.vprobe_blr_n acphase=180
ac dec 20 10k 10g
let vdrive = (v(outp) - v(outn)) / 2
let vinput = (v(xbed.xchan.xrest.bp) - v(xbed.xchan.xrest.bn)) / 2
wrdata loop_blr_v.dat vdrive vinput
alter v.xbed.xchan.xrest.vprobe_blr_p acmag=0
alter v.xbed.xchan.xrest.vprobe_blr_n acmag=0
alter i.xbed.xchan.xrest.iprobe_blr_p acmag=1
alter i.xbed.xchan.xrest.iprobe_blr_n acmag=1
alter i.xbed.xchan.xrest.iprobe_blr_n acphase=180
ac dec 20 10k 10g
let iprobe = (i(v.xbed.xchan.xrest.vprobe_blr_p) - i(v.xbed.xchan.xrest.vprobe_blr_n)) / 2
wrdata loop_blr_i.dat iprobe
.endc
