* dsm_ota2 bench: DC gain, loop gain, linear swing and current

.param vcm=0.8 vcmi=0.3 beta=0.48 cload=0.36p
.param cm_gain=2

vdda vdda 0 {vdd}
vss vss 0 0
vbias nbias 0 {vdd}
ibias nbias ibias 10u

xdut inp inn outp outn cmfb replica ibias vdda vss dsm_ota2

* Ideal common-mode loop on CMFB, bench only. Keep its gain low, which keeps the DC sweep converging,
* and centre it on the value of the first operating point, so the output common mode stays at VCM.
vcmstart cmstart 0 dc 0.7
ecm cmfb 0 vol='v(cmstart) + cm_gain*((v(outp)+v(outn))/2 - vcm)'

* second integrator's load
cloadp outp 0 {cload}
cloadn outn 0 {cload}

* Ideal feedback of the integrator's factor beta, or an open loop driven by a differential input
vfeedback feedback 0 dc 1
vdifference difference 0 dc 0
efeedbackp returnp 0 vol='vcmi + v(difference)/2 - v(feedback)*beta*(v(outp) - v(outn))/2'
efeedbackn returnn 0 vol='vcmi - v(difference)/2 + v(feedback)*beta*(v(outp) - v(outn))/2'

* Break the loop at the OTA inputs. The ideal sources drive them with zero impedance, so voltage
* injection gives the loop gain exactly.
vprobep inp returnp dc 0 ac 0.5
vproben inn returnn dc 0 ac -0.5

.control
set noaskquit

* centre the common-mode loop, then take the current at zero differential output
op
let centre = v(cmfb)
alter vcmstart dc=$&centre
op
let current_ua = -i(vdda)*1e6
echo "current_ua = $&current_ua"

* read the input offset, which the closed loop holds across the inputs to within 1/(A beta)
* Keep it in a shell variable, since the vector stays behind in this operating point's plot.
let offset = v(inp) - v(inn)
set offset = "$&offset"

* loop gain
ac dec 40 1e3 1e10
let loop = -(v(returnp) - v(returnn))/(v(inp) - v(inn))
let open = (v(outp) - v(outn))/(v(inp) - v(inn))
let loopdb = db(loop)
let loopphase = cph(loop)*180/pi
meas ac loop_ugf when loopdb=0
meas ac loop_phase find loopphase at=loop_ugf
let loop_ugf_mhz = loop_ugf/1e6
let phase_margin_deg = 180 + loop_phase
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* open-loop DC gain against differential output, from a fine input sweep about the offset
* Span the sweep from the low-frequency open-loop gain so few points lie in hard saturation, where every
* point of ngspice's DC sweep falls back on gmin stepping.
let span = 2.5/mag(open[0])
let start = $offset - span
let stop = $offset + span
let step = span/200
alter vfeedback dc=0
option reltol=1e-6 vntol=1e-10 abstol=1e-13
dc vdifference $&start $&stop $&step
let outputs = v(outp) - v(outn)
let gain = deriv(outputs)
meas dc input_zero when outputs=0
meas dc gain_zero find gain when outputs=0
let gain_db = db(gain_zero)
echo "gain_db = $&gain_db"

* linear swing: nearest output on each side where the gain falls to half of that at zero
let half = gain*0 + gain_zero/2
meas dc upper find outputs when gain=half fall=1 from=$&input_zero
meas dc lower find outputs when gain=half rise=last to=$&input_zero
let swing_v = upper
if -lower < upper
  let swing_v = -lower
end
echo "swing_v = $&swing_v"
.endc
.end
