* dsm_integrator1 settle bench: settling error, output common mode and summing nodes after the largest step

* Clock of 25.6 MHz with the clock cell's planned timing at ss_hot, gap 1.3 ns and lead 0.8 ns, so
* P2E stays high for 17.43 ns, the shortest window that the clock cell is allowed to give.
.param vcm=0.8 vcmi=0.3 vrefp=1.25 vrefn=0.35 full=0.9
.param period=39.0625n half={period/2} gap=1.3n lead=0.8n edge=0.2n
.param warm=24 step_share=0.707 hold=0 hold_periods=10
.param start={warm*period} window={half-gap-lead}
.param late={half-gap-edge} early={half-gap-lead-edge}

vdda vdda 0 {vdd}
vss vss 0 0
vvcm vcm 0 {vcm}
vvcmi vcmi 0 {vcmi}
vvrefp vrefp 0 {vrefp}
vvrefn vrefn 0 {vrefn}
vbias nbias 0 {vdd}
ibias nbias ibias 10u

* Integrator 2 output at VCM, with the resonator switches running as with ZOPT high
vx2p x2p 0 {vcm}
vx2n x2n 0 {vcm}

* Input at VCM while the common-mode loop settles, then the largest step before the last P1
vinp inp 0 pwl(0 {vcm} {start-half/2} {vcm} {start-half/2+edge} {vcm+step_share*full/2})
vinn inn 0 pwl(0 {vcm} {start-half/2} {vcm} {start-half/2+edge} {vcm-step_share*full/2})

* Periodic phases, 50 % points 0.1 ns after the planned edges
vp1free p1free 0 pulse(0 {vdd} 0 {edge} {edge} {late} {period})
vp1efree p1efree 0 pulse(0 {vdd} 0 {edge} {edge} {early} {period})
vp2free p2free 0 pulse(0 {vdd} {half} {edge} {edge} {late} {period})
vp2efree p2efree 0 pulse(0 {vdd} {half} {edge} {edge} {early} {period})

* Hold the last P2 ten periods longer when hold=1, 23 times its window, with P1 and P1E low meanwhile.
* P2E and P2 then fall as in the other run, so both runs read the same charge injection.
vheld held 0 pwl(0 0 {start+half+edge} 0 {start+half+2*edge} {hold}
+ {start+half+hold_periods*period} {hold} {start+half+hold_periods*period+edge} 0)
bp1 p1 0 v=v(p1free)*(1-v(held))
bp1e p1e 0 v=v(p1efree)*(1-v(held))
bp2 p2 0 v=max(v(p2free), {vdd}*v(held))
bp2e p2e 0 v=max(v(p2efree), {vdd}*v(held))

* D alternates while the loop settles and is low in the last clock, so the DAC adds full scale
vdfree dfree 0 pulse(0 {vdd} 0 {edge} {edge} {period-edge} {2*period})
vlast last 0 pwl(0 1 {start-edge} 1 {start} 0)
bd d 0 v=v(dfree)*v(last)
bp2d p2d 0 v=v(p2)*v(d)/{vdd}
bp2db p2db 0 v=v(p2)*({vdd}-v(d))/{vdd}
bp1b p1_b 0 v={vdd}-v(p1)
bp2b p2_b 0 v={vdd}-v(p2)
bp2dbar p2d_b 0 v={vdd}-v(p2d)
bp2dbbar p2db_b 0 v={vdd}-v(p2db)
bp1z p1z 0 v=v(p1)
bp1zb p1z_b 0 v={vdd}-v(p1)

xdut inp inn outp outn x2p x2n vrefp vrefn vcm vcmi ibias p1 p1_b p1e p2 p2_b p2e
+ p2d p2d_b p2db p2db_b p1z p1z_b vdda vss dsm_integrator1

* Start the floating nodes of the integrator and its CMFB near their levels
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sump)={vcmi} v(xdut.sumn)={vcmi} v(xdut.cmg)=0.65

* Hand the times to the control script as node voltages, and the stop time to .tran
.param stop_time={start+half+early+hold*hold_periods*period+1n}
vtimebefore time_before 0 {start+early}
vtimeend time_end 0 {start+half+early}
vtimesettled time_settled 0 {start+half+early+hold_periods*period}
.tran 0.05n {stop_time}

.control
set noaskquit
* Tighten reltol to 1e-5: at the default 1e-3 two runs of the same circuit differ by 0.01 % to
* 0.02 % of the step, as much as the error itself. 1e-6 gave the same figures to four digits.
option method=gear reltol=1e-5

* Read the output before the step and at the end of the last P2E, where its fall starts
run
let before_time = v(time_before)[0]
let end_time = v(time_end)[0]
meas tran before_p find v(outp) at=$&before_time
meas tran before_n find v(outn) at=$&before_time
meas tran end_p find v(outp) at=$&end_time
meas tran end_n find v(outn) at=$&end_time
meas tran summing_p find v(xdut.sump) at=$&end_time
meas tran summing_n find v(xdut.sumn) at=$&end_time
let output_before = before_p - before_n
let output_end = end_p - end_n
let common_mode_mv = 1000*abs((end_p + end_n)/2 - v(vcm)[0])
let summing_mv = 1000*abs(summing_p - v(vcmi)[0])
let summing_n_mv = 1000*abs(summing_n - v(vcmi)[0])
if summing_n_mv > summing_mv
  let summing_mv = summing_n_mv
end
echo "common_mode_mv = $&common_mode_mv"
echo "summing_mv = $&summing_mv"
* Keep the figures in shell variables, since the next run starts a plot of its own
set output_before = "$&output_before"
set output_end = "$&output_end"

* Hold P2 longer and take the output at the end of it as the settled value
alterparam hold=1
reset
run
let settled_time = v(time_settled)[0]
meas tran settled_p find v(outp) at=$&settled_time
meas tran settled_n find v(outn) at=$&settled_time
let output_settled = settled_p - settled_n
let step_v = output_settled - $output_before
let error1_pct = 100*abs($output_end - output_settled)/abs(step_v)
echo "step_v = $&step_v"
echo "error1_pct = $&error1_pct"
.endc
.end
