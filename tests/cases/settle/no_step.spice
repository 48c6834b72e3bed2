* The single-pole stand-in with no gain, whose output never steps
.param standin_gain=0
