* Comparator bench: threshold, decision time for 1 mV either side of it, kickback and current

* Clock of 25.6 MHz, high to decide and low to reset
.param vcm=0.8 period=39.0625n half={period/2} edge=0.2n
* Drive each input through the output impedance of integrator 2 holding its state, the load
* capacitance of its OTA with 1/(beta*gm) across it, at the ota2 rows' weakest loop (90 MHz, 0.36 pF)
.param ugf=90e6 cload=0.36p rsource={1/(6.283185307*ugf*cload)}
* Load D and DB with the DAC gates of the clock cell and the top-level wiring
.param cout=50f
* Differential inputs of the six decisions of a run, and the run's number of decisions
.param first=0 second=0 third=0 fourth=0 fifth=0 sixth=0 decisions=6

vddd vddd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {half} {edge} {edge} {half-edge} {period})

* Step the input 1 ns into each reset, so it has settled long before the next decision
.param change1={period+1n} change2={2*period+1n} change3={3*period+1n} change4={4*period+1n}
.param change5={5*period+1n}
vsourcep sourcep 0 pwl(0 {vcm+first/2} {change1} {vcm+first/2} {change1+edge} {vcm+second/2}
+ {change2} {vcm+second/2} {change2+edge} {vcm+third/2} {change3} {vcm+third/2} {change3+edge} {vcm+fourth/2}
+ {change4} {vcm+fourth/2} {change4+edge} {vcm+fifth/2} {change5} {vcm+fifth/2} {change5+edge} {vcm+sixth/2})
vsourcen sourcen 0 pwl(0 {vcm-first/2} {change1} {vcm-first/2} {change1+edge} {vcm-second/2}
+ {change2} {vcm-second/2} {change2+edge} {vcm-third/2} {change3} {vcm-third/2} {change3+edge} {vcm-fourth/2}
+ {change4} {vcm-fourth/2} {change4+edge} {vcm-fifth/2} {change5} {vcm-fifth/2} {change5+edge} {vcm-sixth/2})
rsourcep sourcep inp {rsource}
rsourcen sourcen inn {rsource}
cloadp inp 0 {cload}
cloadn inn 0 {cload}

xdut inp inn clk d db vddd vss dsm_comparator
cd d 0 {cout}
cdb db 0 {cout}

* Disturbance of each input against its source
bkickp kickp 0 v=abs(v(inp)-v(sourcep))
bkickn kickn 0 v=abs(v(inn)-v(sourcen))
bkickd kickd 0 v=abs(v(inp)-v(inn)-v(sourcep)+v(sourcen))

* Hand the times to the control script as node voltages
vhalf time_half 0 {half}
vperiod time_period 0 {period}
.tran 0.02n {decisions*period}

.control
set noaskquit
option method=gear

* Find the threshold by bisection over 200 mV. Put each trial 20 mV above a low decision, near
* enough that the source has settled to 1e-7 of that step by the trial. Keep the bounds in shell
* variables, since every run starts a plot of its own.
set low = -0.1
set high = 0.1
alterparam decisions=2
repeat 14
  let middle = ($low + $high)/2
  let primed = middle - 0.02
  set middle = "$&middle"
  alterparam first=$&primed
  alterparam second=$middle
  reset
  run
  let read_time = v(time_period)[0] + 2*v(time_half)[0] - 0.5n
  meas tran level find v(d) at=$&read_time
  if level > v(vddd)[0]/2
    set high = $middle
  else
    set low = $middle
  end
end
let threshold = ($low + $high)/2
let threshold_mv = 1000*threshold
echo "threshold_mv = $&threshold_mv"

* Decide 1 mV above the threshold after a low decision and again after that high one, then 1 mV
* below it after a high decision and again after that low one
let below = threshold - 0.1
let up = threshold + 1m
let above = threshold + 0.1
let down = threshold - 1m
alterparam decisions=6
alterparam first=$&below
alterparam second=$&up
alterparam third=$&up
alterparam fourth=$&above
alterparam fifth=$&down
alterparam sixth=$&down
reset
run
let half_vdd = v(vddd)[0]/2
let half_time = v(time_half)[0]
let period_time = v(time_period)[0]
let up_start = period_time + half_time - 1n
let up_end = up_start + half_time
let down_start = 4*period_time + half_time - 1n
let down_end = down_start + half_time
meas tran clock_up when v(clk)=$&half_vdd rise=2
meas tran clock_down when v(clk)=$&half_vdd rise=5
* A missing edge fails its measure, and with it the run
meas tran up_d when v(d)=$&half_vdd rise=1 from=$&up_start to=$&up_end
meas tran up_db when v(db)=$&half_vdd fall=1 from=$&up_start to=$&up_end
meas tran down_db when v(db)=$&half_vdd rise=1 from=$&down_start to=$&down_end
meas tran down_d when v(d)=$&half_vdd fall=1 from=$&down_start to=$&down_end

* Read D at the end of each repeated decision, which must hold the decision before it
let held_high_time = 3*period_time - 0.5n
let held_low_time = 6*period_time - 0.5n
meas tran held_high find v(d) at=$&held_high_time
meas tran held_low find v(d) at=$&held_low_time

* Count each decision until both outputs have crossed half VDDD
let delay_up_ns = 1e9*(up_d - clock_up)
if up_db > up_d
  let delay_up_ns = 1e9*(up_db - clock_up)
end
let delay_down_ns = 1e9*(down_db - clock_down)
if down_d > down_db
  let delay_down_ns = 1e9*(down_d - clock_down)
end
let delay_ns = delay_up_ns
if delay_down_ns > delay_up_ns
  let delay_ns = delay_down_ns
end
echo "delay_up_ns = $&delay_up_ns"
echo "delay_down_ns = $&delay_down_ns"
* Withhold the decision time of a comparator that flips on a repeated 1 mV, so the sample fails
if held_high > half_vdd & held_low < half_vdd
  echo "delay_ns = $&delay_ns"
else
  echo "error: the comparator did not repeat a 1 mV decision of the same sense"
end

* Take the kickback from 2 ns before each clock edge to 0.5 ns into its reset, while the source holds
let kickback = 0
let kickback_differential = 0
let decision = 0
while decision < 6
  let window_start = decision*period_time + half_time - 2n
  let window_end = window_start + half_time + 2.5n
  meas tran kick_p max v(kickp) from=$&window_start to=$&window_end
  meas tran kick_n max v(kickn) from=$&window_start to=$&window_end
  meas tran kick_d max v(kickd) from=$&window_start to=$&window_end
  if kick_p > kickback
    let kickback = kick_p
  end
  if kick_n > kickback
    let kickback = kick_n
  end
  if kick_d > kickback_differential
    let kickback_differential = kick_d
  end
  let decision = decision + 1
end
let kickback_mv = 1000*kickback
let kickback_differential_mv = 1000*kickback_differential
echo "kickback_mv = $&kickback_mv"
echo "kickback_differential_mv = $&kickback_differential_mv"

* Average the supply current over the six decisions
let run_end = 6*period_time
meas tran charge integ i(vddd) from=0 to=$&run_end
let current_ua = -1e6*charge/run_end
echo "current_ua = $&current_ua"
.endc
