* The single-pole stand-in of integrator 2 with no gain, whose output never steps
.param standin_gain2=0
