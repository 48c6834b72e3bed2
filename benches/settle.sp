* Settle bench of both integrators: settling error, output common mode and summing nodes after the largest steps

* Clock of 25.6 MHz with the clock cell's planned timing at ss_hot, gap 1.3 ns and lead 0.8 ns, so
* P2E stays high for 17.43 ns, the shortest window that the clock cell is allowed to give.
.param vcm=0.8 vcmi=0.3 vrefp=1.25 vrefn=0.35 full=0.9
.param period=39.0625n half={period/2} gap=1.3n lead=0.8n edge=0.2n
.param warm=24 step_share=0.707 hold=0 hold_periods=10 sign=1
* Peak of integrator 1's output, differential, from the behavioural loop (build/loop.json)
.param x1_peak=0.4394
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
ibias2 nbias ibias2 10u

* Integrator 2 output at VCM, with the resonator switches running as with ZOPT high
vx2p x2p 0 {vcm}
vx2n x2n 0 {vcm}

* Input at VCM while the common-mode loop settles, then the largest step before the last P1
vinp inp 0 pwl(0 {vcm} {start-half/2} {vcm} {start-half/2+edge} {vcm+sign*step_share*full/2})
vinn inn 0 pwl(0 {vcm} {start-half/2} {vcm} {start-half/2+edge} {vcm-sign*step_share*full/2})

* Integrator 2's input, x1, at VCM and then at its peak before the last P1, in the middle of P2 as x1 moves
vx1p x1p 0 pwl(0 {vcm} {start-half/2} {vcm} {start-half/2+edge} {vcm+sign*x1_peak/2})
vx1n x1n 0 pwl(0 {vcm} {start-half/2} {vcm} {start-half/2+edge} {vcm-sign*x1_peak/2})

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

* D alternates while the loops settle. In the last clock it is low for the step up and high for the
* step down, so both DACs add full scale to the step
vdfree dfree 0 pulse(0 {vdd} 0 {edge} {edge} {period-edge} {2*period})
vlast last 0 pwl(0 1 {start-edge} 1 {start} 0)
bd d 0 v=v(dfree)*v(last)+{vdd*(1-sign)/2}*(1-v(last))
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
xdut2 x1p x1n out2p out2n vrefp vrefn vcm vcmi ibias2 p1 p1_b p1e p2 p2_b p2e
+ p2d p2d_b p2db p2db_b vdda vss dsm_integrator2

* Start the floating nodes of the integrators and their CMFBs near their levels
.ic v(outp)={vcm} v(outn)={vcm} v(xdut.sump)={vcmi} v(xdut.sumn)={vcmi} v(xdut.cmg)=0.65
.ic v(out2p)={vcm} v(out2n)={vcm} v(xdut2.sump)={vcmi} v(xdut2.sumn)={vcmi} v(xdut2.cmg)=0.65

* Hand the times to the control script as node voltages, and the stop time to .tran
.param stop_time={start+half+early+hold*hold_periods*period+1n}
vtimebefore time_before 0 {start+early}
vtimeend time_end 0 {start+half+early}
vtimesettled time_settled 0 {start+half+early+hold_periods*period}
.tran 0.05n {stop_time}
* Tighten reltol to 1e-5: at the default 1e-3 two runs of the same circuit differ by 0.01 % to
* 0.02 % of the step, as much as the error itself. 1e-6 gave the same figures to four digits.
* Set it as a card, since reset drops what the option command of the control section set.
.option method=gear reltol=1e-5

.control
set noaskquit

* Step up and then down, keeping each direction's figures in shell variables, since every run starts
* a plot of its own
set directions = ( up down )
let index = 1
foreach sign 1 -1
  set direction = $directions[$&index]
  let index = index + 1

* Read the outputs before the steps and at the end of the last P2E, where its fall starts
  alterparam sign = $sign
  alterparam hold = 0
  reset
  run
  let before_time = v(time_before)[0]
  let end_time = v(time_end)[0]
  meas tran before1_p find v(outp) at=$&before_time
  meas tran before1_n find v(outn) at=$&before_time
  meas tran end1_p find v(outp) at=$&end_time
  meas tran end1_n find v(outn) at=$&end_time
  meas tran summing1_p find v(xdut.sump) at=$&end_time
  meas tran summing1_n find v(xdut.sumn) at=$&end_time
  meas tran before2_p find v(out2p) at=$&before_time
  meas tran before2_n find v(out2n) at=$&before_time
  meas tran end2_p find v(out2p) at=$&end_time
  meas tran end2_n find v(out2n) at=$&end_time
  meas tran summing2_p find v(xdut2.sump) at=$&end_time
  meas tran summing2_n find v(xdut2.sumn) at=$&end_time
  let common_mode1 = 1000*abs((end1_p + end1_n)/2 - v(vcm)[0])
  let common_mode2 = 1000*abs((end2_p + end2_n)/2 - v(vcm)[0])
  let summing1 = 1000*max(abs(summing1_p - v(vcmi)[0]), abs(summing1_n - v(vcmi)[0]))
  let summing2 = 1000*max(abs(summing2_p - v(vcmi)[0]), abs(summing2_n - v(vcmi)[0]))
  set common_mode1_{$direction} = "$&common_mode1"
  set common_mode2_{$direction} = "$&common_mode2"
  set summing1_{$direction} = "$&summing1"
  set summing2_{$direction} = "$&summing2"
  let output1 = end1_p - end1_n
  let output2 = end2_p - end2_n
  let before1 = before1_p - before1_n
  let before2 = before2_p - before2_n
  set output1_end = "$&output1"
  set output2_end = "$&output2"
  set output1_before = "$&before1"
  set output2_before = "$&before2"

* Hold P2 longer and take the outputs at the end of it as the settled values
  alterparam hold = 1
  reset
  run
  let settled_time = v(time_settled)[0]
  meas tran settled1_p find v(outp) at=$&settled_time
  meas tran settled1_n find v(outn) at=$&settled_time
  meas tran settled2_p find v(out2p) at=$&settled_time
  meas tran settled2_n find v(out2n) at=$&settled_time
  let settled1 = settled1_p - settled1_n
  let settled2 = settled2_p - settled2_n
  let step1 = settled1 - $output1_before
  let step2 = settled2 - $output2_before
  let error1 = 100*abs($output1_end - settled1)/abs(step1)
  let error2 = 100*abs($output2_end - settled2)/abs(step2)
  set step1_{$direction} = "$&step1"
  set step2_{$direction} = "$&step2"
  set error1_{$direction} = "$&error1"
  set error2_{$direction} = "$&error2"
end

* Take the worse direction of each integrator, and the worse of the two integrators
let common_mode1_mv = max($common_mode1_up, $common_mode1_down)
let common_mode2_mv = max($common_mode2_up, $common_mode2_down)
let summing1_mv = max($summing1_up, $summing1_down)
let summing2_mv = max($summing2_up, $summing2_down)
let error1_pct = max($error1_up, $error1_down)
let error2_pct = max($error2_up, $error2_down)
let error_pct = max(error1_pct, error2_pct)
echo "common_mode1_up_mv = $common_mode1_up"
echo "common_mode1_down_mv = $common_mode1_down"
echo "common_mode2_up_mv = $common_mode2_up"
echo "common_mode2_down_mv = $common_mode2_down"
echo "summing1_up_mv = $summing1_up"
echo "summing1_down_mv = $summing1_down"
echo "summing2_up_mv = $summing2_up"
echo "summing2_down_mv = $summing2_down"
echo "step1_up_v = $step1_up"
echo "step1_down_v = $step1_down"
echo "step2_up_v = $step2_up"
echo "step2_down_v = $step2_down"
echo "error1_up_pct = $error1_up"
echo "error1_down_pct = $error1_down"
echo "error2_up_pct = $error2_up"
echo "error2_down_pct = $error2_down"
echo "common_mode1_mv = $&common_mode1_mv"
echo "common_mode2_mv = $&common_mode2_mv"
echo "summing1_mv = $&summing1_mv"
echo "summing2_mv = $&summing2_mv"
echo "error1_pct = $&error1_pct"
echo "error2_pct = $&error2_pct"
echo "error_pct = $&error_pct"
.endc
.end
