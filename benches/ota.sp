* dsm_ota bench: DC gain, loop gain, linear swing and current
* The OTA sees the first integrator's feedback network: CI = 2.5 pF from each output to its summing node,
* 0.512 pF from the summing node to ground (feedback factor 0.83 before the OTA's own input capacitance)
* and 0.6 pF of load. The common-mode loop is ideal and lives only in this bench.

.param vcm=0.8 vcmi=0.3 cint=2.5p csum=0.512p cload=0.6p
.param servo_gain=1000 cm_gain=20 cm_start=0.7

vdda vdda 0 {vdd}
vss vss 0 0
vbias nbias 0 {vdd}
ibias nbias ibias 10u

xdut inp inn outp outn cmfb ibias vdda vss dsm_ota

* ideal common-mode loop on the CMFB input
ecm cmfb 0 vol='cm_start + cm_gain*((v(outp)+v(outn))/2 - vcm)'

* loads and feedback network
cloadp outp 0 {cload}
cloadn outn 0 {cload}
cintp outn sump {cint}
cintn outp sumn {cint}
csump sump 0 {csum}
csumn sumn 0 {csum}

* summing-node bias: a servo sets the differential input for a target output, else both sit at VCMI
vtarget target 0 dc 0
vservo servo 0 dc 0
eservo drive 0 vol='v(servo)*0.2*tanh(servo_gain*(v(target) - v(outp) + v(outn))/0.2)'
rdrivep drive drivep 1e6
cdrivep drivep 0 1e3
esump biasp 0 vol='vcmi + v(drivep)/2'
esumn biasn 0 vol='vcmi - v(drivep)/2'
rsump biasp sump 1e9
rsumn biasn sumn 1e9

* loop-break probes and injection sources (Middlebrook)
vprobep inp sump dc 0 ac 0
vproben inn sumn dc 0 ac 0
iinjectp 0 sump dc 0 ac 0
iinjectn 0 sumn dc 0 ac 0

.control
set noaskquit

* current at zero differential output
op
let current = -i(vdda)
let current_ua = current*1e6
echo "current_ua = $&current_ua"

* loop gain, voltage injection
alter vprobep acmag=0.5
alter vproben acmag=-0.5
ac dec 40 1e3 1e10
let tv = -(v(sump) - v(sumn))/(v(inp) - v(inn))

* loop gain, current injection
alter vprobep acmag=0
alter vproben acmag=0
alter iinjectp acmag=0.5
alter iinjectn acmag=-0.5
ac dec 40 1e3 1e10
let loadside = -(i(vprobep) - i(vproben))
let ti = (1 - loadside)/loadside
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let loopdb = db(loop)
let loopphase = cph(loop)*180/pi
meas ac loop_ugf when loopdb=0
meas ac loop_phase find loopphase at=loop_ugf
let loop_ugf_mhz = loop_ugf/1e6
let phase_margin_deg = 180 + loop_phase
echo "loop_ugf_mhz = $&loop_ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* DC gain against differential output, from a servo sweep at tight tolerances
alter vservo dc=1
option reltol=1e-6 vntol=1e-10 abstol=1e-13
dc vtarget -1 1 0.01
let outputs = v(outp) - v(outn)
let inputs = v(inp) - v(inn)
let gain = deriv(outputs)/deriv(inputs)
meas dc gain0 find gain at=0
let gain_db = db(gain0)
echo "gain_db = $&gain_db"

* linear swing: nearest output on each side where the gain falls to half of that at zero
let half = gain*0 + gain0/2
meas dc upper when gain=half fall=1 from=0
meas dc lower when gain=half rise=last to=0
let swing_v = upper
if -lower < upper
  let swing_v = -lower
end
echo "swing_v = $&swing_v"
.endc
.end
